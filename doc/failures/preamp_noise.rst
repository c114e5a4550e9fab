Preamplifier noise over its budget
==================================

The first preamplifier (6/0.25 input pair, 25 uA, 300 fF a side) gave 172 uV at tt and
187 uV at ff_hot from 1 Hz to 1 GHz, against 120 uV. Flicker noise of the input pair
made up two thirds of the output noise and the thermal noise of the pair and its loads
the rest. Three larger designs were run on the comparator_noise bench:

.. list-table::
   :header-rows: 1

   * - Input pair, tail, output capacitors
     - tt (uV)
     - ff_hot (uV)
     - TOP chord (fF)
   * - 12/0.5, 30 uA, 15 um square
     - 114
     - 125
     - 22
   * - 16/0.5, 30 uA, 17 um square
     - 97
     - 107
     - 29
   * - 20/0.6, 30 uA, 17 um square
     - 88
     - 99
     - 41

The second is taken, as it meets the budget at every corner with the least load on TOP.
Its loads later grew to 0.2 um for the offset (see comparator_offset), which gives 90,
83 and 99 uV at tt, ss_cold and ff_hot.
The charge that the pair takes from TOP lowers alpha from about 0.971 to 0.942 at tt,
which the reference setting absorbs, and the gain at each corner moves with it (see the
channel bench's gain_e2e).
