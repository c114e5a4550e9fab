Comparator memory after large inputs
====================================

The agreement bench read dV 0.75 V from a 1.4 V reset level as 960 on transistors and
957 in the model at ss_cold. With TOP saved from the transistor run, the two agree within
0.6 mV through the return to VCM and the first three decisions of conversion 2. Those
three see TOP 340, 144 and 47 mV below VTH. At the fourth, TOP is 1.5 mV above VTH, and
the transistor comparator still decides 0. The comparator_memory bench, whose previous
input is 10 mV, reads at most 400 uV at every corner, so it never reached this case.

The model bench now characterises the memory at its corner: the comparator as in the
analog top, each of -350, -150, -47, 47, 150 and 350 mV followed by small inputs of the
other sign. The smallest that is decided its own way reads up to 2.4 mV at tt, 1.4 mV
at ff_hot, and more than 12 mV after 150 mV or more at ss_cold. A SAR meets that case
at every carry where a large input leaves a small residue, so with the memory term the
model finds missing codes and an SNDR of 55.7 dB at tt.

The cause is the preamplifier's output equaliser. After a large input one output sits
near 0.55 V and the other near 1.5 V, and the equaliser, a 3/0.15 transmission gate,
meets them near 1.0 V. There, at ss_cold, the nfet is off and the pfet barely on, so 5 ns
of eq leaves about 0.2 V between the outputs, which the preamplifier's 10 ns output time
constant cannot undo before the latch fires.

Three changes were tried on the memory deck, taking the preamplifier from the
signoff netlist of each corner:

.. list-table::
   :header-rows: 1

   * - Change
     - tt (mV)
     - ss_cold (mV)
     - ff_hot (mV)
   * - 12/0.15 equaliser gate, both devices
     - not run
     - 7.5 to 11.5
     - not run
   * - Cross-coupled loads switched off by eq
     - 2.4
     - more than 12
     - 1.4
   * - 20/0.15 pfet in the equaliser, its driver 1/2
     - 0.6
     - 11.5 to more than 12
     - 1.4

None of these was taken. Four more were run on the same deck, with the deck's
truncation tolerance set to 1 (failure note memory_deck_tolerance), at tt, ss_cold and
ff_hot in turn:

.. list-table::
   :header-rows: 1

   * - Change
     - Worst memory (mV)
     - Why not, or why
   * - Low-threshold devices in the equaliser (10/0.15 nfet, 20/0.35 pfet)
     - 0.62
     - The specification builds the design from nfet_01v8, pfet_01v8 and cap_mim_m3_1
   * - A node of 1.8 pF that both outputs join during eq, to take the charge
     - 2.6
     - Not enough at tt
   * - 60 to 120 uA more tail current during the first 3 ns of each eq pulse, with a
       12/0.15 equaliser
     - 0.62
     - It removes the high output's charge to ground every cycle: 9.3 uA more at tt,
       about 17 uW, so power would reach about 99 uW of the 100 allowed
   * - eq also from 10 ns after each rising CLK edge, from a chain of slow inverters
     - 0.12 to 0.38
     - 3.3 uA more at tt in the chain's slow edges, about 6 uW

Taken: the latch reports its decision (DONE, a nand of its two set-reset inputs), and
the analog top equalises the preamplifier from then until its pulse after the falling
edge ends. The decided input no longer drives one output towards VDDA, so the outputs
meet near their own common mode, where the nfet of the equaliser conducts at every
corner. The equaliser is now a 6/0.15 pair, which carries the input pair's imbalance
while a large input is still on (about 13 mV across it at tt) and clears it after the
falling edge. On the deck as it was, which stepped TOP 0.5 ns after the edge, the memory
was then 0.12 mV after 47 and 150 mV and 0.38 mV after 350 mV at all three corners
(model bench without mismatch, ``signoff sim``), where 0.125 mV is the smallest step
that the deck tries.

A plate, though, starts to move only after the routed logic's clock-to-output delay
(1.4 ns at tt, 2.9 ns at ss_cold) and its switch driver. With TOP stepped that late the
same deck read 1.9 mV after 350 mV at tt and 3.3 mV at ss_cold: the equaliser pulse of
three slow stages ended 5.4 to 6.6 ns after the edge and left the plate's settling to
the preamplifier. Five stages end it 9.5, 11.3 and 8.3 ns after the edge at tt, ss_cold
and ff_hot, and the memory is 0.12 mV after every large input at all three corners. At
the ff_hot_highrc crossing, though, the comparator_memory bench still read 800 uV after
350 mV: its 1 kOhm into the high-capacitance array left TOP 3.5 mV off when the pulse
ended 8.6 ns after the edge. With the last stage 0.42/3 and 0.84/3 the pulse ends 10.7,
12.8 and 9.4 ns after the edge, the crossing reads 400 uV, and the memory deck still
0.12 mV. The preamplifier then has 7.2 ns before the latch fires at ss_cold, and the
comparator bench, given that pulse, resolves 0.4 mV in 6.89 ns there (6.61 ns before).

The memory deck now steps TOP after the logic's delay and 0.5 ns for the driver, and the
comparator_memory bench steps 350 mV before 1.6, 0.8 and 0.4 mV of the other sign with the
same timing, on transistors at every corner (row comparator_recovery).

With both changes, and the memory deck run without mismatch (failure note
memory_deck_mismatch), the model bench at tt with three mismatch samples read 99.2 to
100 % of the columns within the DNL and INL limits, no missing codes and 57.4 to 57.8 dB
SNDR, and the agreement bench 1, 0 and 1 LSB at tt, ss_cold and ff_hot (``signoff sim``
of each bench before the whole run; the whole run's figures are in doc/results.rst).
The channel's analog power at tt rose from 82.5 to 87.3 uW, most of it in the two more
slow inverters of the pulse.
