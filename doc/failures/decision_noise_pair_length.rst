Decision noise over its limit at ff_hot
=======================================

With the latch deck's clock path mended, the model bench on 7a57b41 (``signoff sim`` of
the model bench without mismatch samples) read the decision noise at 129.9, 114.8 and
149.1 uV at tt, ss_cold and ff_hot, against 140 uV. At ff_hot the S-curve gave 140.2 uV
and the flicker part 50.6 uV.

Most of the figure is the preamplifier's thermal noise integrated over the 10.8 ns
between the equaliser's release and the latch's edge. Over a window T its input-referred
variance is close to S/(2T), where S is the input-referred thermal density, and no load
or gain can bring it below that. S was 3.46e-16 V^2/Hz at ff_hot, three quarters of it
from the input pair, which gives about 127 uV before the latch adds its own. The window
is set by the equaliser's pulse, which the plate's settling at ff_hot_highrc holds, so
the remaining ways were a lower S and a smaller latch share.

Three changes were made together. The input pair went from 16/0.5 to 23/0.35, the same
gate area. In the kit's model the thermal density of a device falls with its length at
equal area, from 1.29e-16 to 1.08e-16 V^2/Hz at ff_hot (the characterisation's sources
deck), and the flicker part stays about where it was. The preamplifier's loads went from
3/0.2 diodes and 2.2/0.2 cross-coupled devices to 2.8/0.2 and 2.4/0.2, which keeps the
output level and the load noise but doubles the output time constant to about 20 ns at
ff_hot, so the outputs integrate over the window and the latch sees more gain at its
edge. The latch's input pair and tail went from 8/0.15 to 16/0.15, which halves the
pair's noise density at the start of evaluation (5.86e-18 to 2.93e-18 V^2/Hz at ff_hot).
The design was chosen from the sources deck's densities alone, and one design was then
run.

The model bench without mismatch samples read as follows (schematic blocks with the
extracted array, as in the rows).

.. list-table::
   :header-rows: 1

   * - Corner
     - Decision noise on 7a57b41
     - Decision noise now
     - S-curve now
     - Flicker part now
     - sndr_db on 7a57b41
     - sndr_db now
   * - tt
     - 129.9 uV
     - 109.3 uV
     - 100.6 uV
     - 42.7 uV
     - 58.24 dB
     - 58.72 dB
   * - ss_cold
     - 114.8 uV
     - 101.3 uV
     - 92.5 uV
     - 41.2 uV
     - 58.55 dB
     - 58.66 dB
   * - ff_hot
     - 149.1 uV
     - 125.5 uV
     - 117.0 uV
     - 45.4 uV
     - 57.63 dB
     - 58.19 dB

The row now holds at every corner, with 14.5 uV to spare at ff_hot. The stretch row is
still missed, since 59 dB needs 93.8, 78.9 and 84.0 uV at tt, ss_cold and ff_hot.

The comparator, comparator_noise, comparator_memory, comparator_offset (two samples) and
topswitch benches were run at tt, ss_cold and ff_hot on the schematic, and every row
holds.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - t_resolve_ns
     - 0.31
     - 2.64
     - 0.21
   * - preamp_gain
     - 15.16
     - 15.20
     - 14.25
   * - tail_ua
     - 29.62
     - 29.58
     - 29.66
   * - preamp_noise_uv
     - 82.8
     - 76.7
     - 92.6
   * - cmp_memory_min_uv
     - 50
     - 50
     - 50
   * - cmp_recovery_min_uv
     - 50
     - 100
     - 50
   * - offset_6sigma_mv, worst sample
     - 36.28
     - 35.51
     - 31.89
   * - offset_max_mv, worst sample
     - 15.58
     - 14.23
     - 11.23
   * - preamp_loop_gain_max, worst sample
     - 0.773
     - 0.785
     - 0.748
   * - topswitch_bbm_ns
     - 2.09
     - 2.41
     - 1.93
   * - topswitch_join_ns
     - 3.21
     - 3.94
     - 2.77

comparator_recovery at the ff_hot_highrc crossing still reads 400 uV, its limit, as
before. The offset at tt rose from 34.66 to 36.28 mV (worst sample of two, the same
draws on 7a57b41).

The input pair adds charge on TOP. Its chord over the TOP range is 35.8 against 30.3 fF
at tt and 43.5 against 37.8 fF at ss_cold (comparator_noise bench), about 0.5 % of the
conversion gain, so the channel's gain at 0.75 V moves by about 5 LSB against the
references from gain_ref. The model reads TOP's device charge from its own decks and
follows it. The comparator bench's supply figure rose from 66.28 to 67.85 uW at tt, most
of it in the latch (3.74 to 5.45 uW), so the channel's analog power rises by about
1.6 uW.
