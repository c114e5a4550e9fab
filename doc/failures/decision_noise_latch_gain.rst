Decision noise with a lighter preamplifier load and a wider latch pair
=====================================================================

The preamplifier's output capacitors went from 17 to 14 um square (about 600 to 400 fF a
side) and the latch's input pair and tail from 4/0.15 to 8/0.15, so that the latch would
see more gain at its edge and add less noise of its own. The model bench at each corner
(``signoff sim`` of the model bench without mismatch samples, extracted array) then read
as follows, against the same runs of commit cc55063 before the change.

.. list-table::
   :header-rows: 1

   * - Corner
     - Decision noise before
     - Decision noise after
     - S-curve after
     - Flicker part after
     - sndr_db before
     - sndr_db after
     - Needed for 59 dB
   * - tt
     - 107.6 uV
     - 117.2 uV
     - 106.7 uV
     - 48.3 uV
     - 58.75 dB
     - 58.56 dB
     - 93.3 uV
   * - ss_cold
     - 119.3 uV
     - 113.4 uV
     - 103.3 uV
     - 46.9 uV
     - 58.46 dB
     - 58.57 dB
     - 87.1 uV
   * - ff_hot
     - 126.5 uV
     - 132.5 uV
     - 122.5 uV
     - 50.6 uV
     - 58.14 dB
     - 58.00 dB
     - 83.4 uV

The stretch row is still missed at every corner, and the figure rose at tt and ff_hot.
Every other row of the comparator, comparator_noise, comparator_memory, comparator_offset
and topswitch benches holds at tt, ss_cold and ff_hot, and 0.4 mV now resolves in 3.24 ns
at ss_cold against 6.89 ns.

The decision deck opens the latch's noise windows at the clock edge that the
characterisation's latch deck measures. That deck drives ten latch clock inverters from
one nand2, so its edge comes later than the decision deck's own: 20.46 against 20.20 ns
into the cycle at ff_hot, 20.52 against 20.23 ns at tt and 20.64 against 20.30 ns at
ss_cold (the decision decks of the runs above, rerun for eight cycles). At ff_hot the
latch's decision is set within 0.2 ns of its edge, before the first window opens, so the
latch's noise never reaches the S-curve. In the decision deck of cc55063 at ff_hot, the
latch's sources switched off left the S-curve at 117.3 uV, equal to the full deck's, and
the preamplifier's sources switched off left no spread at all in 1000 decisions. With
the windows moved to the deck's own edge, the latch alone read 108.5 uV and the full deck
150.7 uV. The same deck reads 121.6, 104.7 and 138.1 uV at tt, ss_cold and ff_hot after
the change. At ss_cold the latch takes about 3 ns to decide, so the windows cover it
either way.

The row at ff_hot is therefore the preamplifier's own noise, integrated over the 10.8 ns
between the equaliser's release, 9.4 ns after the falling edge, and the latch's edge.
Over a window T, a preamplifier that starts from equalised outputs has an input-referred
variance close to S/(2T) whatever its load, where S is its input-referred thermal density.
S is 3.46e-16 V^2/Hz at ff_hot, three quarters of it from the input pair, which gives about
127 uV. The lighter load makes the preamplifier less of an integrator within the window,
which adds a few percent, and it widens the band over which the flicker estimate is taken.

With the flicker part near 50 uV, 84 uV at ff_hot leaves about 67 uV for the thermal
part, so S/T must fall about threefold even with the latch's share removed. The tail row
caps the preamplifier at 30 uA, its pair already runs at a gm/Id near 17, and a larger
pair adds charge on TOP, for which gain_ref is set. The equaliser cannot be released
earlier at ff_hot, because the plate's settling at ff_hot_highrc set the end of its pulse.
The remaining ways lie outside the comparator's blocks: a longer window between the
equaliser's release and the latch's edge in the analog top's clocking, more current than
the tail row allows, or fewer decisions that carry the comparator's noise into the result.
The latch deck's edge must also match the decision deck's, or the decision noise will
read low at tt and ff_hot for any design.
