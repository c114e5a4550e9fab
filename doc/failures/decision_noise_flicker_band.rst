Flicker noise referred through the falling gain
===============================================

The first flicker figure of the decision noise read 87 uV at tt after the two
conversions' cancellation of slow noise, more than the 71 uV of the whole preamplifier
noise that the model used before. The flicker density at the output had been divided by
the gain at each frequency, so the input pair's 1/f noise was counted to 1 GHz although
the outputs' pole near 10 MHz stops it from reaching the latch.

The flicker part is now integrated at the output and referred through the gain at dc,
as the preamplifier's own .noise figure is. It gives 45 uV at tt.
