Decision noise with a lighter preamplifier load and a wider latch pair
=====================================================================

With the latch's noise counted at its own edge (failure note decision_noise_latch_edge),
comparator_decision_noise read 157.9, 123.0 and 178.9 uV at tt, ss_cold and ff_hot
against its 140 uV. The preamplifier's output capacitors then went from 17 to 14 um
square (about 600 to 400 fF a side), and the latch's input pair and tail from 4/0.15 to
8/0.15, so that the latch sees more gain at its edge and adds less noise of its own
(``signoff sim`` of the model bench at each corner without mismatch samples, extracted
array).

.. list-table::
   :header-rows: 1

   * - Corner
     - Decision noise before
     - Decision noise after
     - S-curve after
     - Flicker part
     - sndr_db before
     - sndr_db after
     - Needed for 59 dB
   * - tt
     - 157.9 uV
     - 129.9 uV
     - 120.6 uV
     - 48.3 uV
     - 57.80 dB
     - 58.24 dB
     - 91.2 uV
   * - ss_cold
     - 123.0 uV
     - 114.8 uV
     - 104.8 uV
     - 46.9 uV
     - 58.36 dB
     - 58.55 dB
     - 87.0 uV
   * - ff_hot
     - 178.9 uV
     - 149.1 uV
     - 140.2 uV
     - 50.6 uV
     - 57.06 dB
     - 57.63 dB
     - 83.6 uV

Every other row of the comparator, comparator_noise, comparator_memory, comparator_offset
and topswitch benches holds at tt, ss_cold and ff_hot, preamp_noise reads 109.4 uV at
ff_hot against 120, and 0.4 mV now resolves in 3.24 ns at ss_cold against 6.89 ns. The
row is met at tt and ss_cold and still missed at ff_hot.

At ff_hot the row is mostly the preamplifier's own noise, integrated over the 10.8 ns
between the equaliser's release, 9.4 ns after the falling edge, and the latch's edge.
Over a window T, a preamplifier that starts from equalised outputs has an input-referred
variance close to S/(2T) whatever its load, where S is its input-referred thermal
density. S is 3.46e-16 V^2/Hz at ff_hot, three quarters of it from the input pair, which
gives about 127 uV. With the flicker part near 50 uV that is about 137 uV before any
latch noise, so the latch may add no more than about 33 uV at ff_hot, against about 60
uV now. The tail row caps the preamplifier at 30 uA, its pair already runs at a gm/Id
near 17, and a larger pair adds charge on TOP, for which gain_ref is set. For the 59 dB
stretch, 84 uV at ff_hot would need S/T about three times lower, which these blocks
cannot give within their rows: it would take a longer window between the equaliser's
release and the latch's edge, more current than the tail row allows, or fewer decisions
that carry the comparator's noise into the result.
