Decision noise read with a late latch edge
==========================================

The decision deck opens the latch's noise windows at the clock edge that the
characterisation's latch deck measures. That deck drove ten latch clock inverters from
one nand2, so its edge came later than the decision deck's own, where the nand drives
one inverter as in the analog top: 20.46 against 20.20 ns into the cycle at ff_hot, 20.52
against 20.23 ns at tt and 20.64 against 20.30 ns at ss_cold (decision decks of the
model bench, rerun for eight cycles). At ff_hot the latch has decided within 0.2 ns of
its edge, before the first window opened, so the latch's noise never reached the
S-curve. With the latch's sources switched off the S-curve read 117.3 uV at ff_hot, the
same as the full deck's, and with the preamplifier's switched off 1000 decisions showed
no spread at all.

The latch deck now gives each latch its own clock buffer, nand, inverter and equaliser
drive, as the decision deck has them, and loads the latch's inputs with the
preamplifier's own output capacitor, read from its netlist. Its edge then reads 20.19 ns
at ff_hot. For the design of commit cc55063 the row comparator_decision_noise moved from
107.6, 119.3 and 126.5 uV at tt, ss_cold and ff_hot to 157.9, 123.0 and 178.9 uV, and
sndr from 58.75, 58.46 and 58.14 dB to 57.80, 58.36 and 57.06 dB (``signoff sim`` of the
model bench at each corner without mismatch samples, extracted array). At ss_cold the
latch takes about 3 ns to decide, so the windows covered it before as well. The figures
of the previous clean-clone runs for this row, and the design review's estimate of the
latch's share, came from the late edge.
