Comparator offset over the reset conversion's margin
====================================================

With 1.8/0.15 diode loads and 1.32/0.15 cross-coupled loads, the mismatch samples of the
comparator_offset bench gave |mean| + 6 sigma of 30 to 42 mV against the 40 mV margin
below VTH. The short loads' threshold mismatch, referred through their gm over the input
pair's, was most of it, and their share falls only with length. At 3/0.2 and 2.2/0.2
the figure fell to 25 to 38 mV, but the outputs sat 0.1 V lower at ss_cold, and with the
2/0.15 latch pair the comparator took 11.7 ns to resolve 0.4 mV there. The latch pair
and its tail are now 4/0.15, which resolves in 6.6 ns at ss_cold.
