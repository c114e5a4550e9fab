Global routing congested after the half unit's controls
=======================================================

With uph and dnh added at the top edge and their registers in the logic, ``flow/harden``
stopped in global routing after the timing repair with GRT-0116. Two regions at the left
edge, between 138 and 159 um, beside the clock pin and the root of the tree, each had one
vertical track more than the 10 % reserve of flow/fastroute.tcl left.

The reserve was lowered to 8 %. Global routing then ends without overflow, and detailed
routing ends with no violation.
