Latch pair gate contacts too close
==================================

The first latch layout placed the 8/0.15 fingers of the input pair as single-finger
devices on a shared tail column, 0.44 um apart, with every gate contact above the
diffusion. Magic and KLayout reported poly spacing (poly.2) and local interconnect
spacing (li.3) between neighbouring gate contacts (make build/gds/latch.gds, first latch
layout). Moving xm1's contact below its diffusion left 0.20 um from xm2's contact to
xm1's poly end, still under the 0.21 um rule.

A gate contact needs 0.48 um between 0.15 um fingers. The pair and the clocked tail are
now drawn as the kit's six-finger device, which alternates the contacts above and below
the diffusion at that pitch.
