Trim ramps missed a carry at an extreme code
============================================

In the second mismatch sample at tt the trim search stopped the model bench: at trim
code 15 the fine ramp around the carry at code 640 began at code 638 instead of below
it. An extreme code moves a carry by up to about 2 LSB, and the column's noise and
offset add to that, so 5 LSB each side of the located carry was too little. The model
bench now gives the search 7 LSB each side. A column whose search still fails keeps the
nominal code and is counted in the bench's log, as a tester would bin it.
