Trim ramps in step with the code edges
======================================

The fine ramps of the trim search were first placed on the carry levels found by the
1 LSB locate ramp, and each carry's own fraction of a step was added to that. The located
levels carry the locate ramp's grid, so the two offsets cancelled and every ramp met its
code edges at the same phase. The carry steps then moved in whole ramp steps of 0.28 LSB
(0.25 LSB times 31/28), and on the noiseless split DAC of the unit tests they missed the
straight line of the trim by up to 0.25 LSB.

The located levels are now rounded to the fine step before each carry's fraction is
added, so the five carries sample the edges on a 0.05 LSB grid. The same test converter
gives carry steps within 0.045 LSB of the line at every trim code.
