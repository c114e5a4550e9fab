Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases through it
by hand and with small numerical models. A second review of the plan added C1 to C3. The
landed channel was then reviewed block by block and run at the three corners (L1 to L7),
and the revised plan once more (P1 to P6). The work after the model was reviewed in turn
(T1 to T6, with E3 and E4 of the plan that followed). Each table keeps the faults that could be
shown, the fix taken and the run that covers it. Unless a row names another run, its
figures come from one whole sign-off run of the tree it names (``make test``, which runs
signoff on every configuration in signoff/). Up to the eleventh decision the channel
benches simulated the extracted array and every other block its schematic. Since the
comparator and the sampler were drawn, every bench simulates the array, the sampler, the
input switch and the comparator from their extracted layouts, and the reference and trim
switches from their schematics.

Plan
----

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
     - 4.1 um unit (31 fF at cap low), references at VCM +/- 0.4 V over the gain at tt,
       function rows at 16 LSB.
     - channel ``cds_error_lsb``: 2.5 LSB at tt, 5.5 at ss_cold and 8.5 at ff_hot. The
       references now come from the end-to-end gain (P5), and ``gain_e2e`` is 1.0018 at
       tt, 0.9952 at ss_cold and 1.0084 at ff_hot. The TOP load budget gave way to the
       preamplifier's noise (L5), which is listed. The model's ``sndr_db`` is not built
       yet.
   * - R2
     - serious
     - Sampling both top nodes put 1.9 pF on the column after the reversal, and the
       20 uA sink needed up to 91 ns of slewing in an 80 ns window.
     - Only TOP is sampled and TOPL is held at VCM. A 4/0.5 follower and a 40 uA sink in
       the bench pixel.
     - channel ``vsig_error_lsb`` (VRST 1.4 V, dV 0.75 V): -2.11 LSB at tt, -1.79 at
       ss_cold and -2.47 at ff_hot. Most of it is the opening sampler's injection, which
       both samples share (the sampler bench holds TOP about 2 mV under VIN at every
       level). The settling alone is printed as ``vsig_settle_lsb`` from this tree on
       and was not in this run. The window is now 80 ns (L3), and the boosted sampler
       (L2) meets it. The agreement row is not built yet.
   * - R3
     - serious
     - A unit bridge is exact only with 31 units on TOPL, and the trim only adds
       capacitance there, so the search always chose code 0.
     - Bridge of one unit plus a 1.1 um square, so that the carry zero falls near code 8
       on the extracted array alone.
     - cdac_carry on the extracted array alone (signoff/cdac.toml): best codes 8, 9 and 5 at
       tt, ss_cold and ff_hot, residues 0.040, -0.051 and 0.029 LSB, trim steps 0.115 to
       0.137 LSB a code. The model's ``lin_yield_pct`` is not built yet.
   * - R4
     - serious
     - With TOPL sampled at VIN it reached -0.37 V and +2.11 V and turned on its own
       off switch at ff_hot.
     - TOPL is held at VCM during both samples.
     - channel ``topl_min_v`` and ``topl_max_v`` over its ten rows: 0.53 to 1.34 V at
       tt, 0.58 to 1.36 V at ss_cold and 0.50 to 1.27 V at ff_hot. The two inputs of the
       failing case are not among the bench's rows.
   * - R5
     - serious
     - R_on of 1 kOhm needed a transmission gate whose injection differed by 50 to 60
       LSB between the two samples.
     - Injection gain at most 0.5 %, nonlinearity at most 0.3 LSB, at most 5 fF on TOP.
       The boosted gate of L2 meets R_on with a 1.5 um NMOS.
     - sampler bench at every corner: injection gain at most 0.063 %, nonlinearity
       at most 0.055 LSB, TOP load at most 1.56 fF.
   * - R6
     - serious
     - The ideal dark result clips to 0, so a low black level could never fail the
       dark row.
     - ``dcds_dark_lsb`` is the signed worst of DCDS at dark and DCDS - 7.5 at dV = 8
       LSB, at both reset levels.
     - channel bench, 0.5 LSB at every corner. ``make dark-vcm-high`` (VCM 2 mV above
       the references' midpoint) read -2.5 LSB on the first landing and was not run
       again.
   * - R7
     - serious
     - One ngspice run a column cost 51 minutes a model run.
     - Many instances in one seeded deck.
     - The model, not built yet. The comparator_offset bench uses the same form.
   * - R8
     - minor
     - The sampler opened and the plates returned on one edge in c14.
     - The sampler opens at the falling edge of c12 and the plates return at the rising
       edge of c13.
     - The RTL testbench checks the schedule, and the channel runs dV 0.1 and 0.75 V at
       every corner.
   * - R9
     - minor
     - One inversion on a control signal drove conversion 1 to all ones.
     - A polarity table at the logic boundary. The analog top buffers without
       inversion.
     - channel ``conv1_top_lsb``, TOP at the end of conversion 1 against VTH: 0.81 LSB
       at tt, -0.54 at ss_cold and -0.74 at ff_hot.
   * - R10
     - minor
     - The row time depended on where in the cycle ROW_START arrived.
     - The row starts at the rising edge that samples ROW_START. Benches launch it from
       the clock and time the pin to VALID.
     - channel ``t_cds_us``: 0.9598 us at tt, 0.9605 at ss_cold and 0.9595 at ff_hot.
       channel35: 0.6855, 0.6862 and 0.6853 us.
   * - R11
     - minor
     - A ring of dummies left one active unit a row, about 67 rows.
     - Dummies on the end rows only, three units a row, bottom plates on met2.
     - signoff/cdac.toml: zero DRC errors, LVS match, 20.0 by 153.0 um. The height is
       over the plan's 140 um and is listed.
   * - C1
     - serious
     - An unselected trim capacitor's far plate leaks to 0 V and is pulled below ground
       when TOPL falls at the carry, so its NMOS clamps it and TOP loses about 1 LSB.
     - The unselected far plates are precharged to VCM while SAMPLE is high and float
       in conversion. Selected plates stay grounded.
     - trim_far_plate (trimsw bench): at most 0.0026 LSB in magnitude at every corner.
       Without the fix 1.11 LSB at tt on the first landing.
   * - C2
     - serious
     - A plain transmission gate near 1.0 V at ss_cold has both devices in weak
       inversion, so R_on is tens of kOhm at widths that meet 5 fF.
     - The boosted gate of L2.
     - sampler_on_resistance: 0.71 kOhm at tt, 0.74 at ss_cold and 0.75 at ff_hot.
   * - C3
     - serious
     - An SNDR run with a constant VRST removes the first conversion's quantisation as
       DC, and reads about 1 dB high.
     - The model's SNDR run draws a new VRST for every row, uniform over many LSB within
       1.1 to 1.4 V, with VSIG at VRST minus the sine.
     - The model's ``sndr_db``, not built yet. Listed in signoff/pending.

First landing
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Item
     - Severity
     - Failing case
     - Fix
     - Covered by, and state
   * - L1
     - serious
     - With ``option xtrtol=7`` the latch decided 0 with +7.0 mV at its inputs at
       ff_hot, and a 16 LSB row read 11.
     - The channel benches keep the truncation tolerance that XSPICE sets and a 1 ns
       step limit. The pixel servo integrates its error, so that a tighter run can be
       made (failure note bench_servo_stiff).
     - ``make convergence``: the codes of every row of channel and channel35 at every
       corner against reltol 1e-4 and a 0.5 ns limit, recorded in
       doc/runs/convergence.txt. Every code of both benches is equal at every corner.
   * - L2
     - serious
     - The plain sampler gate is 58.2 kOhm at ss_cold, and the VSIG sample of the 0.1 V
       row at 1.1 V is 58 LSB short.
     - The NMOS gate is lifted by a 5 um square MIM capacitor charged to VDDA while the
       sampler is open. Its NMOS devices sit in a p-well on the capacitor's bottom plate
       and the precharge PMOS has its n-well on the top plate, so no pair sees more than
       its charge.
     - sampler_on_resistance against 2 kOhm: 0.71 kOhm at tt, 0.74 at ss_cold and 0.75
       at ff_hot. sampler_boost_voltage 1.919 V at ff_hot against 1.95. The planted
       fault boost_precharge_missing fails sampler_on_resistance (1422 kOhm at tt).
   * - L3
     - serious
     - The plates returned to VCM 20 ns before conversion 2's MSB, and at ss_cold took
       36.5 ns. Rows near mid-scale read up to 18 LSB wrong.
     - The row moves one cycle earlier and the plates return at the rising edge of c13,
       a whole cycle before conversion 2 decides, with eq held until the falling edge of
       c13. The VCM paths are widened (40 um nfet on the 16-unit plates).
     - vcm_return bench, the reversed array of codes 512, 767, 992 and 1023 back to VCM
       against 20 ns: 1.84 ns at tt, 13.1 at ss_cold and 1.06 at ff_hot. A lone plate's
       return (refsw_settling) is listed.
   * - L4
     - minor
     - All ten reference switches were sized for 16 units.
     - Three sizes, for 16, 8 and 4, and 2 and 1 units.
     - refsw bench on each size's own plate: moves onto a reference within 3.06 ns at
       tt, 4.61 at ss_cold and 2.19 at ff_hot, break-before-make at least 0.375 ns. The
       ten switches take 19 % less VDDA energy than the first ones in the same bench.
   * - L5
     - serious
     - Preamplifier noise 128 to 149 uV above 1 MHz, 172 to 191 uV in all.
     - 16/0.5 input pair, 30 uA, 17 um square output capacitors (failure note
       preamp_noise). The TOP load budget gave way, and alpha with it.
     - preamp_noise against 120 uV: 89.6 uV at tt, 83.1 at ss_cold and 99.1 at ff_hot.
       The pair takes 30 to 38 fF of charge from TOP, listed against the plan's 9 fF.
       The model's ``sndr_db`` is not built yet.
   * - L6
     - minor
     - row_time read 0.9996 us with a 0.5 ns logic output delay at every corner.
     - The row runs one cycle earlier, and d_cosim takes each corner's Liberty delay.
     - channel ``t_cds_us``: 0.9598 us at tt, 0.9605 at ss_cold and 0.9595 at ff_hot.
       The hardened logic's delay is not in yet.
   * - L7
     - minor
     - The comparator's memory was judged by one decision, at ss_cold only.
     - A figure at every corner.
     - comparator_memory, the smallest of 3.2, 1.6, 0.8 and 0.4 mV decided right after
       10 mV of either sign: 400 uV, the smallest tried, at every corner.

Revised plan
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Item
     - Severity
     - Failing case
     - Fix
     - Covered by, and state
   * - P1
     - serious
     - The slow Liberty gives 1.0 to 1.4 ns from CLK to VALID, so row_time would read
       1000.1 to 1000.5 ns at ss_cold.
     - As L6. VALID comes at the falling edge of c23, 940 ns after c0.
     - channel ``t_cds_us`` at ss_cold with a 1.43 ns logic delay: 0.9605 us.
   * - P2
     - serious
     - An 80 ns VSIG window fails at 4 kOhm.
     - R_on below 2 kOhm at every corner (L2).
     - channel ``vsig_error_lsb``: -2.11 LSB at tt, -1.79 at ss_cold and -2.47 at
       ff_hot, most of it the injection that both samples share (R2).
   * - P3
     - serious
     - A model gain from capacitors alone misses the transistors by 3.5 to 17 LSB.
     - The model reads TOP's device charge from a transistor deck.
     - agreement, not built yet.
   * - P4
     - serious
     - A model of 256 columns in Icarus takes an hour a corner.
     - The model bench runs under Verilator.
     - The model, not built yet.
   * - P5
     - minor
     - References from one MSB step leave out the chord and the injection.
     - The references come from the end-to-end gain at tt (failure note
       reference_from_msb_step).
     - channel ``gain_e2e``: 1.0018 at tt, 0.9952 at ss_cold and 1.0084 at ff_hot.
   * - P6
     - minor
     - eq followed the sampler and would release before a later return.
     - eq has its own flop: asserted at the falling edge of c10, released at the falling
       edge of c13.
     - RTL testbench schedule check, channel at ss_cold.

Model and input switch
----------------------

The real-number model found the first item below, and the input switch that mends it
changes the architecture, so the switch was reviewed by working its cases through the
row schedule before the channel ran again.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Item
     - Severity
     - Failing case
     - Fix
     - Covered by, and state
   * - M1
     - serious
     - The preamplifier's gate charge (43 to 65 fF against voltage, peaking near
       0.95 V) sat on TOP while TOP sampled, so a row's chord depended on where VRST and
       VSIG fell. The model gave a worst INL of 1.59 LSB and 49.7 dB SNDR at tt; the
       channel read dV 0.4 V as 514 from 1.1 V and 509 from 1.4 V.
     - An input switch (topswitch) holds the preamplifier input at VTH while SAMPLE is
       high and joins it to TOP about 2 ns after the sampler opens (failure note
       top_device_charge). References set again from the end-to-end gain.
     - model ``lin_yield_pct`` and ``sndr_db``, channel ``cds_error_lsb``, agreement
   * - M2
     - minor
     - 256 mismatched preamplifiers in one deck took 11 minutes to parse, past the
       model's 5-minute budget.
     - 64 instances. The columns draw their offsets from those instances' mean and
       sigma (failure note model_offset_parse_time).
     - model bench time in its log
   * - M3
     - minor
     - The trim search's fine ramps, 5 LSB each side of a located carry, missed the
       carry at trim code 15 in one mismatch sample.
     - 7 LSB each side (failure note trim_span_extreme_code).
     - model bench at tt with mismatch
   * - M4
     - minor
     - The routed logic's clock-to-output delay is 2.87 ns at the slow Liberty, twice
       the estimate of a flop and a buffer.
     - The channel benches take the routed delays (spice/logic_delay.sp, written by
       flow/harden, which fails when they go stale).
     - channel ``t_cds_us`` at ss_cold
   * - M5
     - serious
     - After an input of 150 mV or more the comparator decided a small input of the
       other sign wrongly: memory of up to 2.4 mV at tt and more than 12 mV at ss_cold.
       The preamplifier's outputs stayed apart until the falling edge, one of them ran
       up near VDDA, and the equaliser met them near 1.0 V, where its gate barely
       conducts at ss_cold. The model with that memory found missing codes at every
       corner, and the agreement bench read 2 LSB at ss_cold.
     - The latch reports its decision (new port DONE) and the analog top equalises the
       preamplifier from then until its pulse after the falling edge ends; the
       equaliser is a 6/0.15 pair. Seven other changes were tried and are recorded in
       the failure note comparator_memory_large_input, with why each was left.
     - Fixed. Model memory deck 0.12 mV after every large input at the three corners;
       row comparator_recovery on transistors at every corner; model linearity,
       missing_codes and sndr, agreement
   * - M6
     - serious
     - The memory deck and the comparator_memory bench stepped TOP 0.5 ns after the
       falling edge, but a plate moves only after the routed logic's 1.4 to 2.9 ns. With
       that delay the equaliser pulse of three slow stages, 5.4 to 6.6 ns, left the
       plate's settling to the preamplifier: 1.9 to 3.3 mV of memory after 350 mV.
     - Both step TOP after the logic's delay at the corner and 0.5 ns for the driver,
       and the equaliser pulse has five stages, the last one longest, 9.4 to 12.8 ns.
       The comparator bench takes the ss_cold pulse: 6.89 ns to resolve 0.4 mV (limit
       10 ns).
     - Fixed. comparator_recovery, comparator_speed, model memory deck
   * - M7
     - serious
     - In a mismatch sample the memory deck's one comparator had its own offset, which
       the deck read as memory (-2.9 mV after every negative input), on top of each
       column's own offset draw.
     - The memory deck runs with the kit's mismatch off (failure note
       memory_deck_mismatch).
     - Fixed. model bench with mismatch
   * - M8
     - minor
     - With about 0.3 LSB rms of noise a conversion, the linearity ramp's 8 steps an LSB
       left a code of full width without a hit about once in 256 columns, and the column
       counted a missing code (column 51 of mismatch sample 1 at tt: code 900, whose
       width without noise is 0.97 LSB at 64 steps an LSB).
     - 12 steps an LSB. The memory deck's coarse steps above 2 mV pay for the time.
     - model bench with mismatch
   * - M9
     - serious
     - On a clean clone in a path with capitals the agreement bench gave no value: its
       deck carried the project's path in the d_cosim model line, which ngspice lowers,
       so the logic never ran.
     - The deck reaches the project through a lower-case link in its run folder
       (failure note agreement_path_case).
     - Fixed. python/tests/test_agreement.py; .ci/run on a clone under a path with
       capitals

Cases worked through for the switch: the hold switch opens as soon as SAMPLE falls and
the join closes about 2 ns later, so VTH is never joined to TOP. The join settles in
about 0.1 ns on the preamplifier's input, against 20 ns before the first decision of
either conversion. The input's kT/C at the hold switch's opening is shared onto TOP as
about 14 uV, below the sampler's own. While RST_N is low, SAMPLE is low, so the input
is joined to TOP, which floats until the release closes the sampler. The comparator, comparator_memory and comparator_noise benches load the
preamplifier through 1 kOhm instead of the switch, whose 1.5 kOhm is of the same order.
The topswitch bench holds the order of the edges as rows: the join turns on 1.9 ns or
more after the sampler and the hold are off and turns off 1.9 ns or more before the hold
closes again, and it is on 4.0 ns or less after SAMPLE falls (``signoff sim`` at the three
corners, schematic). At the four crossings of ``make crossings`` the same bench reads
1.93 ns and 4.13 ns at worst; the other blocks' crossings were not run again.

Review after the model
----------------------

The landed work was run on a clean clone and read block by block, with the channel at
ss_cold written out and a profile of the channel at tt (T1 to T6). The plan for the
reset and the CPU budget was then reviewed once more (E3 and E4; E1, E2 and E5 concern
the eleventh decision of the stretch row). Figures named "run 3b787ff" come from
``time .ci/run`` on a clean clone of that commit with an empty HOME, on 8 cores.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Item
     - Severity
     - Failing case
     - Fix
     - Covered by, and state
   * - T1
     - serious
     - .ci/run took 281 CPU-minutes (48 minutes on 8 cores), about 140 minutes on a
       two-core machine against CI's 120. The whole-channel transients took 219 of
       them, and the ten reference switches held 460 of the channel's 642 MOSFETs.
     - A compact break-before-make driver, 26 MOSFETs a switch in place of 46 (30 with
       the VCM pair's well switches), whose paths wait on the other paths' gates
       (failure note refsw_compact_driver). The
       mismatch rows moved to channel_mismatch, four rows a sample (dark at 1.1 V, 8 LSB
       below 1.4 V, 0.75 V below 1.4 V, 0.1 V below 1.1 V). channel35 keeps three rows
       (the first row after reset, a reset level below VTH, 0.75 V below 1.4 V) and
       agreement three. Every run still reads and checks its codes, and no setting was
       relaxed.
     - Run 3b787ff: 116.5 CPU-minutes (user 115.0, system 1.5), 24.8 minutes of wall
       time, and no bench run over 20 minutes (doc/runs/cpu.txt). A run of ab00ad4,
       before the model took the decision noise, took 97.9 CPU-minutes and 15.3 minutes. refsw_break_before_make reads
       0.319 ns at ff_hot, refsw_vcm_return 12.82 ns at ss_cold, and refsw_settling
       16.86 ns at ss_cold, open as before. ``make convergence`` gives equal codes in
       every row at every corner (doc/runs/convergence.txt).
   * - T2
     - serious
     - At ss_cold the preamplifier gives the latch 2.9 times TOP's step at its clock
       edge, not 9.4, so the latch's own noise reaches TOP divided by about 3. The
       model's 70.9 uV a decision is the preamplifier's .noise alone.
     - One comparator of the analog top decides 200 times at each of five inputs, with
       the thermal noise of the preamplifier and of the latch's input pair as seeded
       sources sized from .noise, and an S-curve is fitted (benches/comparator_decision.sp,
       doc/model.rst). The preamplifier's flicker after the two conversions' cancellation
       is added as an estimate. The model takes the figure in both conversions. It took
       three attempts (failure notes decision_noise_latch_ss_cold,
       decision_noise_breakpoints, decision_noise_current_source and
       decision_noise_flicker_band).
     - Row comparator_decision_noise, run 3b787ff: 108.2, 120.4 and 121.7 uV at tt,
       ss_cold and ff_hot against 140 (S-curve 98.3, 112.1 and 112.1 uV before the
       flicker part). sndr reads 57.23, 56.87 and 56.76 dB, against 57.65, 57.61 and
       57.48 dB with the preamplifier's .noise alone in run ab00ad4. These figures
       read the latch's noise at a late edge, below the table.
   * - T3
     - minor
     - comparator_memory and comparator_recovery read exactly their 400 uV limit, the
       smallest input tried.
     - The inputs halve down to 0.05 mV after 10 mV and after 350 mV.
     - Run 3b787ff: comparator_memory 50 uV at every corner, comparator_recovery 100 uV
       at ss_cold and 50 uV at tt and ff_hot.
   * - T4
     - minor
     - The first row after power-up read 0.4 V as 493 for about 511 at ss_cold, because
       the boost capacitor charges only while the sampler is open and reset closed it.
     - SAMPLE is low while RST_N is low, and a count of rising CLK edges releases the
       sampler at the second and takes ROW_START from the fourth (failure note
       reset_boost_uncharged). The channel benches keep CLK running through reset.
     - channel35 ``first_row_error_lsb`` (row first_row_after_reset), run 3b787ff: 512,
       510 and 514 at tt, ss_cold and ff_hot, 0.5, -1.5 and 2.5 LSB from ideal. The
       reset test expects SAMPLE low in reset.
   * - T5
     - minor
     - agreement at dV 0 read code 0 on both sides, where a negative difference clips
       unseen.
     - dV 8 LSB in its place, with 0.4 and 0.75 V, VRST 1.4 V.
     - Run 3b787ff: transistors 8, 512, 961 against model 7, 512, 960 at tt; 8, 511, 958
       against the same at ss_cold; 8, 514, 964 against 7, 513, 963 at ff_hot. The
       locked row's description still names dV 0.
   * - T6
     - serious (stretch)
     - sndr_stretch reads 57.5 to 57.8 dB, and two quantisations cap it at 58.46 dB.
     - An eleventh decision of conversion 1 on a half-unit plate.
     - Built, below (Eleventh decision). Run b374b5a: 58.72, 58.66 and 58.19 dB, still short of 59 dB.
   * - E3
     - serious
     - Compact switches alone leave about 140 to 167 CPU-minutes, and a ten-row channel
       run about 26.
     - As T1, with a CPU table a bench run made from the run.
     - Run 3b787ff: a channel run takes 5.8 to 6.5 minutes (ngspice's own run time),
       channel35 2.0 to 2.3, channel_mismatch 3.1 to 3.3, agreement 2.8 to 2.9 and a model
       run 5.1 to 6.9 CPU-minutes.
   * - E4
     - serious
     - The benches held RST_N low for 5.2 ns before CLK's first edge, with ROW_START
       already high, so a counter cleared by RST_N could not run during reset.
     - As T4. RST_N is released 1 ns after CLK's first falling edge, and the first row's
       c0 is the fourth rising edge after it. The datasheet gives the minimum RST_N
       width, 5 ns.
     - logic and reset benches (failures 0 of 602 conversions, reset_value_errors 0,
       unknown_outputs 0), the RTL testbench, and channel35's first row at every corner.
   * - C1
     - serious
     - At ss_cold, plates held at VCM returned slowly after the MSB step, so code 767 read
       1.90 LSB wide at trim code 9, DNL at the 0.9 limit before any mismatch.
     - VCM pairs of nfet_01v8 and pfet_01v8 whose wells are switched to VCM while they
       conduct, the nfet over deep n-well.
     - Rows carry_dnl_768 and carry_dnl_256 (ramp benches at ss_cold); make devices.

The figures of T2 came from a latch edge that the characterisation read about 0.3 ns
late, so that at tt and ff_hot the latch's noise was not counted (failure note
decision_noise_latch_edge). With the edge mended, the design of T2 reads 157.9, 123.0 and
178.9 uV, and the row is taken up again below (Eleventh decision).

Item 6 of that review, figures without a named run, is mended in signoff/pending and in
the README, whose table ``make results`` writes from the clean-clone run.

Eleventh decision
-----------------

Conversion 1 now takes its MSB as known and ends on a half-unit plate (T6 and the plan's
review E1, E2 and E5). The reset level sits above VTH, so the logic requests the MSB
plate's move to VREFN in the edge that opens the sampler, and the analog top holds the
request back about 2 ns. Bits 8 to 0 are decided in c1 to c9 and the half unit in c10,
and the reversal sets the half unit opposite its decision like the other plates. The
half unit is a 2.74 um square on TOPL with its own plate line BH and a switch of the
smallest size. The plan re-sized the bridge for it. The array instead keeps its bridge
and shrinks the termination to a 1.35 um square, so that TOPL's total, and with it the
carry at trim code 8, stays where it was.

.. list-table::
   :header-rows: 1

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by, and state
   * - E1
     - serious
     - An eleventh decision in the spare cycle would put VALID 40 ns later, 1.0005 to
       1.0019 us from the ROW_START pin.
     - Conversion 1's MSB is not decided. Its plate goes to VREFN 2.1 to 2.8 ns after
       the sampler opens (delay cell risedelay in the analog top, failure note
       msb_step_delay), bits 8 to 0 take c1 to c9 and the half unit c10. VALID stays at
       the falling edge of c23 and both windows stay 80 ns. A reset level below VTH, or
       less than half an LSB above it, leaves every decision of conversion 1 at 0 and
       reads 1023.
     - Run b374b5a: row_time 0.9605, 0.9619 and 0.9600 us at tt, ss_cold and ff_hot,
       38 ns or more of margin; row_time_35mhz 0.686 to 0.688 us; below_vth_code 1023 and
       first_row_after_reset 0.5, -1.5 and 2.5 LSB; channel msb_after_open_ns 2.36, 2.78
       and 2.14. The RTL testbench (67 checks) and the logic bench (619 conversions) take
       reset levels just above and below VTH and a residue on each side of the half
       unit. The planted bug half_unit_not_reversed is caught by the logic bench.
   * - E2
     - serious
     - Conversion 1's decision noise reaches the result as much as conversion 2's, so
       the stretch needs about 0.10 mV a decision.
     - The model draws the comparator's noise for every decision of both conversions,
       the half unit's included, and its SNDR rows split the error into quantisation,
       kT/C and the comparator's part (failure note sndr_stretch_decision_noise). The
       latch's noise is now read at its own edge (failure note
       decision_noise_latch_edge), and the comparator was made quieter in two steps
       (failure notes decision_noise_latch_gain and decision_noise_pair_length).
     - Run b374b5a: sndr 58.72, 58.66 and 58.19 dB at tt, ss_cold and ff_hot.
       sndr_stretch is unmet at every corner. comparator_decision_noise reads 109.3,
       101.3 and 125.5 uV, and 59 dB needs about 84 uV a decision at ff_hot with kT/C
       and the array as they are.
   * - E5
     - minor
     - Restating the transfer as dV = (DCDS + 1/4) LSB would move the offset.
     - The transfer stays dV = (DCDS + 1/2) LSB, since the carried residue is symmetric
       about zero.
     - Run b374b5a: dark_level 0.5, 0.5 and 0.5 LSB; function 0.5, 2.5 and 4.5 LSB;
       agreement 0, 0 and 1 LSB; the model's unit test of the transfer (test_model).

The comparator's decision noise, read with the latch's noise at its own edge, was 157.9,
123.0 and 178.9 uV at tt, ss_cold and ff_hot for the design of T2, against the row's 140
uV. At ff_hot the preamplifier's own thermal noise over the 10.8 ns between the
equaliser's release and the latch's edge is about 127 uV by hand, and the flicker part
after the CDS cancellation about 50 uV, so the latch could add little. A lighter
preamplifier load with an 8/0.15 latch pair gave 129.9, 114.8 and 149.1 uV. An input pair
of 23/0.35 at the same gate area, whose thermal density is lower in the kit's model,
loads that let the outputs integrate over the window (gain about 15), and a 16/0.15
latch pair then gave 109.3, 101.3 and 125.5 uV in run b374b5a, met at every corner.
comparator_offset reads 36.28 and 21.6 mV in its two samples against 40, and
preamp_loop_gain 0.785 or less against 1, in the same run.

The array holds its carry with the half unit in run b374b5a: carry_residue 0.055 LSB or
less and 5 to 7 trim codes to spare, and the half unit's own step reads 0.486 to 0.511
LSB (row half_unit, signoff/cdac.toml, extracted array). The first residue's narrower
span also lowers the model's FPN from about 0.29 to 0.15 LSB in the mismatch samples.
``make convergence``, with the clean-clone run of b374b5a as the chosen settings, gives
equal codes in every row of channel and channel35 at every corner
(doc/runs/convergence.txt). The clean-clone ``time .ci/run`` of 774cf2d, with the same
circuits, was green and took 125.5 CPU-minutes (user 123.9, system 1.6) and 28.9 minutes
on 8 cores, no bench run over 12 minutes (doc/runs/cpu.txt).

Drawn comparator and sampler
----------------------------

The sampler with its input switch, and the comparator's preamplifier, latch and bias are
drawn, each by one script in layout/ that places the kit's own devices through Magic's
sky130 device procedures and wires them by hand. Each passes DRC and LVS in
signoff/sampler.toml and signoff/comparator.toml, which judge the blocks' own rows on
their extracted views, and every bench of signoff/daylight_sar.toml now simulates them
from their layouts. The table gives what moved, from the schematic (clean-clone run of
814bda5) to the extracted views (clean-clone run of b55d44d), at tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
     - Cause
   * - comparator_offset, 6 sigma (mV)
     - 36.28 and 21.6
     - 17.70 and 17.52
     - Loads enlarged for margin (failure note preamp_offset_margin), not the layout
   * - comparator t_resolve (ns)
     - 0.31, 2.64, 0.21
     - 0.57, 4.04, 0.41
     - About 6 fF of wiring on each of the latch's inner nodes
   * - comparator_decision_noise (uV)
     - 109.3, 101.3, 125.5
     - 116.5 at worst in the decision bench; 114.6, 96.9, 124.0 in the model
     - Within the S-curve's spread between seeds
   * - preamp_gain
     - 15.2, 15.2, 14.3
     - 16.3, 15.9, 16.0
     - The longer loads' lower output conductance
   * - latch power at tt (uW)
     - 5.45
     - 7.20
     - Wiring on the latch's inner nodes (pending row latch_power)
   * - power at tt (uW)
     - 89.22
     - 93.24
     - The latch
   * - alpha
     - 0.945, 0.949, 0.939
     - 0.939, 0.944, 0.932
     - The preamplifier input and the extracted wiring on TOP
   * - sampler on-resistance (kOhm)
     - 0.71, 0.74, 0.75
     - 1.02, 1.15, 0.89
     - About 15 fF of wiring on the boosted gate lowers the boost
   * - sampler injection gain (%)
     - 0.063, 0.061, 0.053
     - 0.068, 0.080, 0.055
     - The drawn switch's overlap and wiring
   * - sampler load on TOP (fF)
     - 1.45, 1.56, 1.32
     - 2.47, 2.58, 2.35
     - TOP's own strap between the two switch drains (failure note sampler_extracted_top_load)
   * - topswitch join (ns)
     - 3.21, 3.94, 2.77
     - 2.61, 3.30, 2.20
     - Delay stages shortened from 2 to 1.5 um after the drawn switch first read 5.19 ns
       at ss_cold (failure note topswitch_extracted_join)

The end-to-end gain of the channel reads 1.0012, 0.9988 and 1.0061 at tt, ss_cold and
ff_hot in run b55d44d, so gain_ref was not set again. dark_level reads -0.5 LSB at every
corner where the schematic read 0.5. Its dV of 8 LSB lies on the boundary between codes 7
and 8 of dV = (DCDS + 1/2) LSB, so a fraction of an LSB decides it, and the agreement
bench's model reads one code more than the transistors at all three of its inputs, which
lie on code boundaries too (agreement 1, 1 and 1 against at most 1). The channel's
vsig_error_lsb, TOP against VSIG 20.5 ns after the VSIG window's end at VRST 1.4 V and dV
0.75 V (review row P2), now reads 16.2, 13.8 and 18.9 LSB where the schematics gave
-2.11, -1.79 and -2.47. It moved with the drawn sampler and input switch (14.95 LSB at tt
with only those two drawn). Its cause has not been traced yet. The same row reads 961,
959 and 965 for 960 LSB at tt, ss_cold and ff_hot, and vsig_settle_lsb, the settling
alone before the sampler opens, stays under 0.008 LSB.

The first clean-clone run with the drawn blocks took 210.9 CPU-minutes against CI's 160,
because the decision-noise deck ran in twelve bench runs on an oversubscribed machine
(failure note ci_budget_drawn_comparator). With the planted pair fault judged by the
offset row, fewer decisions in the model's own deck and fewer cores for the drawn blocks'
configurations, the run of 782da05 took 127.5 CPU-minutes and 27.4 minutes on 8 cores,
and the run of f4bee54, with a quarter of the cores for each drawn block's configuration
and the offset rows at every corner, 129.1 CPU-minutes (user 127.2, system 1.9) and
24.9 minutes while it shared the machine with ``make convergence`` for about 13 minutes,
no bench run over 20 minutes (doc/runs/cpu.txt).

``make convergence``, with the clean-clone run of 782da05 as the chosen settings, gives
equal codes in every row of channel and channel35 at every corner on the drawn blocks
(doc/runs/convergence.txt).

The model finds the comparator's threshold without noise once a corner and centres the
memory deck and the columns' offsets on it (failure note
model_memory_extracted_threshold). The first drawn latch had a 2 to 4 mV offset at its
own inputs from unequal wiring, which the model read as memory, and the linearity rows
failed until the latch was drawn mirrored (failure note latch_offset_routing).

Mismatch
--------

The channel_mismatch bench runs the whole channel at tt with three fixed-seed mismatch
samples in CI (rows dark_level_mismatch and function_mismatch): dark at 1.1 V and 8 LSB
below 1.4 V for the dark level, 0.75 V below 1.4 V and 0.1 V below 1.1 V for the
transfer. It also prints TOP against VTH at the end of conversion 1 of the dark row,
where the offset and the array's mismatch show as an analog level. In run b374b5a it
reads codes 0, 8, 960, 128 in the first and third samples and 0, 7, 960, 128 in the
second, so dark_level is 0.5 and -0.5 LSB and function 0.5 LSB in each sample, and TOP
reads 2.44, 0.98 and 0.01 mV. The comparator_offset bench draws 24 preamplifiers and 12
latches a sample in one deck, two samples at tt for the offset rows and at each corner
for the loop gain. In run b374b5a the offset, the preamplifier's plus the latch's over
the preamplifier's gain, reads 36.28 and 21.6 mV for the mean plus six sigma against the
40 mV margin below VTH (the 60 mV above is wider), and at most 15.58 mV for one
instance. The loop gain of the cross-coupled loads stays at 0.785 or less, so the
preamplifier never latches. The first loads, 1.8/0.15, read up to 42 mV (failure note
comparator_offset).

Crossings
---------

``make crossings`` runs the sampler, refsw, vcm_return, trimsw, topswitch, comparator,
comparator_memory and comparator_noise benches once at ss_hot (ss, 1.71 V, 85 C),
ff_hot_low (ff, 1.71 V, 85 C), ss_cold_lowrc (ss, 1.71 V, -20 C, capacitors and
resistors low) and ff_hot_highrc (ff, 1.89 V, 85 C, high), and keeps the result in
doc/runs/crossings.txt. It was run again with the comparator's new equaliser timing, and
every row held there but one. The first run put the sampler's
boosted gate 2.0 V over TOP at ff_hot_highrc, past the 1.95 V rating, so the boost
capacitor went from 6 to 5 um square, and the rerun reads 1.942 V there and 1.919 V at
ff_hot. comparator_recovery read 800 uV at ff_hot_highrc with five equal stages in the
equaliser pulse, whose end came 8.6 ns after the edge there, and 400 uV with the last
stage longer (failure note comparator_memory_large_input).

The crossings were run once more with the compact switches and the memory inputs down to
0.05 mV. refsw_settling reads 12.97 ns at ss_cold_lowrc, the lone plate's return to VCM
that is listed for ss_cold, while the reversed array returns in 10.92 ns there, and
refsw_break_before_make reads 0.319 ns at ff_hot_highrc, as at ff_hot. comparator_memory
reads 50 uV at every crossing. comparator_recovery reads 50 or 100 uV at three crossings
and 400 uV at ff_hot_highrc, where 200 uV after 350 mV was decided wrong, so its margin is
smallest there.

They were run again with the half unit's switch in vcm_return and the comparator's new
sizes (make crossings on b374b5a's circuits). Every row holds at every crossing but
refsw_settling at ss_cold_lowrc, 12.97 ns as before. comparator_recovery still reads 400
uV at ff_hot_highrc, its limit, and 50 or 100 uV elsewhere, and the preamplifier's gain
reads 13.9 to 15.2 over the crossings.

They were run again with the comparator, the sampler and the input switch drawn (make
crossings on the circuits of 782da05, which take those blocks' extracted layouts and add
the sampler's and input switch's benches and rows to crossings/daylight_sar.toml). Every
row holds at every crossing but refsw_settling at ss_cold_lowrc, 12.97 ns as before.
sampler_boost_voltage reads 1.936 V at ff_hot_highrc against 1.95, its smallest margin,
comparator_recovery still reads 400 uV at ff_hot_highrc, its limit, and the
preamplifier's gain reads 15.1 to 16.0.
