Comparator memory after large inputs at ss_cold
===============================================

The agreement bench read dV 0.75 V from a 1.4 V reset level as 960 on transistors and
957 in the model at ss_cold. With TOP saved from the transistor run, the two agree within
0.6 mV through the return to VCM and the first three decisions of conversion 2. Those
three see TOP 340, 144 and 47 mV below VTH. At the fourth, TOP is 1.5 mV above VTH, and
the transistor comparator still decides 0. The comparator_memory bench, whose previous
input is 10 mV, reads at most 400 uV at every corner, so it does not reach this case.

The model has no memory term, so it is listed as open with the agreement row. A memory
term in the comparator model, taken from a transistor deck of a large input followed by
a small one at each corner, is the next attempt, and the preamplifier's recovery after
large inputs at ss_cold is its design side.
