Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases through it
by hand and with small numerical models. The table keeps each fault that could be shown,
the fix taken and the run that covers it. A second review of the plan added C1 to C3.
The state column says what has been run on the schematic so far.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Item
     - Severity
     - Failing case
     - Fix
     - Covered by, and state
   * - R1
     - serious
     - With a 3.7 um unit at ff_hot and 40 to 45 fF on TOP, alpha fell to 0.947 and
       dV = 0.75 V read 53 LSB high. The 0.8 V sine of the SNDR test clipped.
     - 4.1 um unit (31 fF at cap low), at most 30 fF on TOP besides the array,
       references at VCM +/- 0.4 V/alpha with alpha at tt, function rows at 16 LSB.
     - channel ``cds_error_lsb`` at dV 0.75 V with ``alpha`` printed, at every corner in
       CI. alpha is 0.9711 at tt, 0.9747 at ss_cold and 0.9672 at ff_hot, below the
       plan's 0.97, which is listed. The model's ``sndr_db`` is not built yet.
   * - R2
     - serious
     - Sampling both top nodes put 1.9 pF on the column after the reversal, and the
       20 uA sink needed up to 91 ns of slewing in an 80 ns window.
     - Only TOP is sampled and TOPL is held at VCM. Plates reverse and the sampler
       closes at the falling edge of c11, for a 100 ns VSIG window. The bench pixel has
       a 4/0.5 follower and a 40 uA sink.
     - channel ``vsig_error_lsb`` (VRST 1.4 V, dV 0.75 V), at most LSB/4 at ss_cold.
       0.0001 LSB at tt, -0.086 LSB at ss_cold. The agreement row is not built yet.
   * - R3
     - serious
     - A unit bridge is exact only with 31 units on TOPL, and the trim only adds
       capacitance there, so the search always chose code 0.
     - Bridge sized for trim code 8 (a unit plus a 1.0 um square), trim step about
       0.16 LSB of carry.
     - cdac_carry on the drawn array and the model's ``lin_yield_pct``, not built yet.
       The schematic's bridge was checked by hand against C_L at code 8.
   * - R4
     - serious
     - With TOPL sampled at VIN it reached -0.37 V and +2.11 V and turned on its own
       off switch at ff_hot.
     - TOPL is held at VCM during both samples.
     - channel ``topl_min_v`` and ``topl_max_v`` over its ten rows: 0.41 to 1.31 V at
       tt, 0.39 to 1.33 V at ss_cold, 0.41 to 1.29 V at ff_hot. The two inputs of the
       failing case are not among the bench's rows.
   * - R5
     - serious
     - R_on of 1 kOhm needed a transmission gate whose injection differed by 50 to 60
       LSB between the two samples.
     - R_on relaxed to 4 kOhm, injection gain at most 0.5 %, nonlinearity at most
       0.3 LSB, at most 5 fF on TOP.
     - sampler bench at (1.1, 0.3), (1.4, 0.6) and (1.25, 1.15) V, with the project's
       rows on R_on, injection gain and nonlinearity and the load on TOP at every corner.
       R_on and the load miss at ss_cold (C2), the nonlinearity at ff_hot.
   * - R6
     - serious
     - The ideal dark result clips to 0, so a low black level could never fail the
       dark row.
     - ``dcds_dark_lsb`` is the signed worst of DCDS at dark and DCDS - 7.5 at dV = 8
       LSB, at both reset levels.
     - channel bench. ``make dark-vcm-high`` runs it at tt with VCM 2 mV above the
       references' midpoint: the dark rows read 0 and 0, the 8 LSB rows 5 and 5, and
       ``dcds_dark_lsb`` is -2.5 LSB, so dark_level fails as it must.
   * - R7
     - serious
     - One ngspice run a column cost 51 minutes a model run.
     - Many instances in one seeded deck.
     - The model, not built yet.
   * - R8
     - minor
     - The sampler opened and the plates returned on one edge in c14.
     - The sampler opens at the rising edge of c14, the plates return at its falling
       edge.
     - The RTL testbench checks the schedule, and the channel bench runs at ff_hot in
       CI with dV 0.1 and 0.75 V rows (function 6.5 LSB there).
   * - R9
     - minor
     - One inversion on a control signal drove conversion 1 to all ones.
     - A polarity table at the logic boundary. The analog top buffers without
       inversion.
     - channel ``conv1_top_lsb``, TOP at the end of conversion 1 against VTH: 1.00 LSB
       at tt, 1.24 at ss_cold and 1.45 at ff_hot, listed.
   * - R10
     - minor
     - The row time depended on where in the cycle ROW_START arrived.
     - The row starts at the rising edge that samples ROW_START. Benches launch it from
       the clock and time the pin to VALID.
     - channel and channel35 ``t_cds_us``: 0.9996 us and 0.714 us at every corner.
   * - R11
     - minor
     - A ring of dummies left one active unit a row, about 67 rows.
     - Dummies on the end rows only, three units a row, bottom plates on met2.
     - cdac DRC and bounding box, not drawn yet.
   * - C1
     - serious
     - An unselected trim capacitor's far plate leaks to 0 V and is pulled below ground
       when TOPL falls at the carry, so its NMOS clamps it and TOP loses about 1 LSB.
     - The unselected far plates are precharged to VCM while SAMPLE is high and float
       in conversion. Selected plates stay grounded.
     - The project's row trim_far_plate (trimsw bench). Without the fix 1.11 LSB at
       tt, with it at most 0.0054 LSB at every corner.
   * - C2
     - serious
     - A plain transmission gate near 1.0 V at ss_cold has both devices in weak
       inversion, so R_on is tens of kOhm at widths that meet 5 fF.
     - A MIM-boosted NMOS gate that tracks the input, to be built with the corners.
     - The project's row sampler_on_resistance. Confirmed at ss_cold (58 kOhm at the
       tt sizes). Listed in signoff/pending with the rule for the fix.
   * - C3
     - serious
     - An SNDR run with a constant VRST removes the first conversion's quantisation as
       DC, and reads about 1 dB high.
     - The model's SNDR run draws a new VRST for every row, uniform over many LSB within
       1.1 to 1.4 V, with VSIG at VRST minus the sine.
     - The model's ``sndr_db``, not built yet. Listed in signoff/pending.
