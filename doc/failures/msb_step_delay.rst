MSB step too close to the sampler opening
=========================================

Conversion 1 sets its MSB plate to VREFN in the same clock edge that opens the sampler
on VRST, and the analog top holds that request back with a delay cell. The first cell,
one slow inverter into a nor, moved the plate only 0.45 ns after SAMPLE fell at tt in the
channel bench (msb_after_open_ns), and 0.4 to 0.7 ns over the corners in a deck of the
sampler, the array and the MSB switch alone. The slow stage drove only the nor's small
input, so the nor switched early in its ramp.

The codes were right, since the sampler's boosted gate is down within 0.15 ns, but the
margin was a few hundred picoseconds against the sampler's edge. Two slow stages and a
weak one now give 2.1 to 2.8 ns over the corners, inside the equaliser pulse that
follows the edge.
