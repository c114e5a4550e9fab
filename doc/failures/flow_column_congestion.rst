Global routing congested in the column
======================================

At 70 % of the 18.4 um core, global routing ended with GRT-0116: 15 tracks of
overflow, almost all on met2 near the left edge, where the vertical tracks run beside a
met4 strap and the clock and sampler pins. The platform reserves 20 % of every layer,
and the router itself suggested 9 %.

flow/fastroute.tcl reserves 10 %, and detailed routing then ends with no violation.
