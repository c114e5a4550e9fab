Latch offset from unbalanced routing
====================================

With the first latch layout, comparator_memory read 1600, 400 and 3200 uV and
comparator_recovery 1600, 800 and 10000 uV at tt, ss_cold and ff_hot, against 50 to
100 uV on the schematic (signoff sim of comparator_memory with preamp, latch and bias
extracted). With only the latch extracted the figures were the same at ff_hot, and with
only the preamplifier extracted they were 50 and 100 uV. At ff_hot the latch decided 1 for
every negative input of 1.6 mV or less that followed a decision of 1.

The cause was a systematic latch offset of 2 to 4 mV at its own inputs at ff_hot. dp and dn fall
within about 0.1 ns of the clock edge, after which the decision is a race between xp and
xn, so a difference of 0.3 fF in their wiring is worth several millivolts. In that layout
xn's crossing line ran over the n-tap of the pfet row, the tail sat between the two halves
of the pair next to dn only, and the clock reached xp and xn through unequal overlaps.
The extracted netlist with every wiring capacitor set equal to its mirror image showed no
offset.

The pair and the clocked tail are now one row mirrored about the axis, with dp on the left
and dn on the right, so neither crosses. The pfet row faces the nfet row across a gap that
holds the clock line and the two crossing lines at equal distances on either side of it,
with its n-tap above, and the supply lanes sit 2.2 um from the xp and xn lanes. The
crossing lines sit where the extracted loads of xp and xn came out equal. comparator_memory
now reads 50, 50 and 100 uV and comparator_recovery 100, 200 and 100 uV at tt, ss_cold
and ff_hot (signoff sim of both benches on a copy of signoff/daylight_sar.toml that gives
preamp, latch and bias their layouts).
