Stock power grid wider than the column
======================================

With the logic placed 20 um wide to fit the column, the platform's power grid stopped
the floorplan with PDN-0185: its met4 pair, 13.57 um offset and 13.57 um apart, needs
29 um of core and the core is 18.4 um.

flow/pdn.tcl gives the grid met4 straps at a 13.8 um pitch from a 2.3 um offset, three
straps across the core, with the platform's met1 rails and met5 straps unchanged.
