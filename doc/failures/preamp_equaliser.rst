Equaliser too weak for the output capacitors
============================================

With 300 fF of band-limiting capacitance on each preamplifier output, a 1 um equaliser
switch left -3 mV at release against a +2 mV signal at ss_cold, and the decision was
wrong. Larger output capacitors made it worse. The equaliser is now a 3/0.15
transmission gate, which leaves 0.04 mV or less.
