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

None is taken. The next step is to equalise the outputs where the gate conducts at
every corner: a clamp that keeps them apart by less than a threshold, or an equaliser
that also pulls both outputs to the common mode of the balanced preamplifier (about
0.65 V at ss_cold).
