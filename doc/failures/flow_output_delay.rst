Falling-edge output delay dropped from the SDC
==============================================

The outputs are checked against both clock edges, each with a maximum and a minimum
output delay. The rising edge's minimum was set without -add_delay, which removed the
falling edge's maximum set just before it. Paths launched at the rising edge (vcm_return
into up and dn) were then checked against the next rising edge, a whole period away,
and read 14 ns of slack while their real slack against the falling edge was -0.17 ns at
ss_n40C_1v60. The SDC that the flow wrote back (6_final.sdc) showed the missing line.

Every output delay after the first now carries -add_delay.
