Real-number model
=================

The model (model/) is the column as real numbers around the unchanged logic,
rtl/sar_logic.sv. It is SystemVerilog with one module a block, and it runs in Icarus for
the logic bench and under Verilator (``make model``) for the model and agreement benches.
Its parameters come from block simulations that the model bench itself makes at the
corner it runs, through the sign-off header and netlist, so no figure of an earlier run
is typed in.

Equations
---------

The array is held as charge on its floating nodes: TOP, TOPL and the far plates of the
unselected trim units. Every capacitance between a floating node and another node comes
from the extracted array alone. The switches' own capacitances on TOPL and on the far
trim plates are left out, so the model's carry and the trim code that nulls it are the
array's, without the sampler's load on TOPL. TOP also carries device charge that is not
linear in its voltage. While TOP samples, that is the sampler's and the open input
switch's charge, q_open(V). Once the preamplifier input has joined TOP, it is q_hold(V).

.. list-table::
   :header-rows: 1

   * - Step
     - What the model does
   * - 1. VRST sample
     - While SAMPLE is high, TOP = VIN + inj(VIN) + n_kTC, TOPL = VCM + inj_L + n_kTC,L,
       and unselected trim plates sit at VCM. When SAMPLE falls, the charge on each
       floating node is kept, and the preamplifier's own charge at VTH,
       q_hold(VTH) - q_open(VTH), is added to TOP.
   * - Conversion 1
     - The MSB plate goes to VREFN once the charge is kept. Each plate, the half unit's
       (BH) included, is VREFP, VCM or VREFN from its up and dn. After each plate move the
       node voltages are found by Newton's method so that every floating node keeps its
       charge. At each rising CLK edge, cmp = TOP + offset + n_cmp + m(last input) > VTH,
       where the last input is TOP - VTH at the previous edge, or zero while the
       preamplifier is held at VTH. Bits 8 to 0 are decided in c1 to c9 and the half
       unit in c10, each with its own draw of n_cmp.
   * - 2. Reversal and VSIG sample
     - The logic reverses bits 8 to 0 and sets the half unit opposite its decision, and
       the MSB plate stays at VREFN. TOP samples VSIG as in step 1.
   * - 3. Return to VCM
     - The plates return, so TOP = VTH + (VREF - dV) + the first residue + the offset.
       The half unit's step leaves a residue of half an LSB's span, centred on zero.
   * - 4. Conversion 2
     - As conversion 1, with the MSB decided and the half unit at VCM. DCDS is the
       logic's complement of D2.

A row's result is therefore the chord of TOP's charge between VSIG and VRST over the
array's own weights, as the transistors give it.

The logic requests conversion 1's MSB move in the same edge that opens the sampler, and
the analog top delays that request's rise by about 2 ns. The model has no time, so its
MSB switch rises only once the array has kept the sampled charge (the array's held
output), and falls with the request. The other requests reach their switches directly,
so that a plate that swaps references at the reversal never shows both high.

Characterisation
----------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source, at the model's corner
   * - Array capacitances, each column
     - AC currents into every port of the extracted array at 1 kHz, one run for each
       floating node, 256 instances in one deck with their own mismatch draws (one
       instance without mismatch). The eleven plates B9 to B0 and BH are the driven
       nodes. The decks are written for the port list of the cdac subcircuit, and the
       characterisation stops if the simulated netlist's list differs
   * - q_open(V), q_hold(V)
     - TOP ramped from 0.25 to 1.65 V over 1.4 us by a source, with the sampler open, eq
       high, the array, trim switches, input switch and preamplifier, once with the input
       switch open and once joined. The charge into TOP less that into the plates' and
       TOPL's sources is the device charge.
   * - inj(VIN), inj_L
     - Sampler, array, trim switches, open input switch and preamplifier, sampling 12
       levels from 0.3 to 1.45 V, TOP 10 ns after the opening less VIN, as a cubic
   * - Comparator offset
     - The 256 columns draw from a normal distribution whose mean puts their threshold
       at the comparator's threshold (below), with the sigma of the operating points of
       64 preamplifiers with mismatch, at VTH and 1 mV above. The latch's own offset is
       left out.
   * - Comparator threshold
     - The input at which the comparator without noise or mismatch flips, from short
       runs of the decision deck (below) with steps of 1 mV, 0.25 mV and 62.5 uV, each
       about the last one's result. It holds the preamplifier's static offset and the
       part that the drawn blocks' unequal capacitances add only in a transient. The
       search fails beyond about 18 mV
   * - Comparator memory m
     - The comparator as in the analog top, its equaliser driven by the latch's DONE and
       the falling-edge pulse, with TOP stepped through 1 kOhm into the array after the
       routed logic's clock-to-output delay at the corner and 0.5 ns for the switch
       driver: each of -350, -150, -47, 47, 150 and 350 mV followed by small inputs of the
       other sign from 0.25 to 12 mV, all taken from VTH plus the comparator's
       threshold. m is the smallest that is decided its own way, signed like the large
       input, linear between those points and zero at no input. The deck runs with the
       kit's mismatch off, so that one draw's offset is not read as memory, and at a
       truncation tolerance of 1, which resolves the latch as a run at reltol 1e-4 does
   * - Comparator noise
     - The decision noise, one draw a decision in both conversions. One comparator of
       the analog top (benches/comparator_decision.sp: preamplifier, latch, equaliser
       drive and latch clock at 25 MHz, TOP through 1 kOhm into the array) decides 100
       times at each of five inputs around the comparator's threshold (40 times in a
       mismatch sample), with the thermal
       noise of the preamplifier's pair and loads and of the latch's input pair as seeded
       trrandom sources sized from their .noise at the corner, and a normal curve is
       fitted to the fraction of ones. A check deck holds the preamplifier's sources to its .noise
       thermal power within 30 %. The flicker part of the preamplifier's .noise is added
       in quadrature after weighting by (2 pi f T)^2 / (1 + (2 pi f T)^2), T = 520 ns,
       because the two conversions of a row cancel it. That weighting is an estimate, and
       the latch's devices other than its input pair are left out. The latch's noise is
       drawn from its clock edge for about a third of its time to decide, both read from
       a deck of ten latches, each with its own clock path as in the analog top and its
       inputs behind the preamplifier's output capacitor. The figure is printed as
       cmp_decision_noise_uv, row comparator_decision_noise.
   * - kT/C
     - kT over TOP's whole capacitance at 1.2 V while sampling, and over TOPL's
   * - References
     - VREFP and VREFN from gain_ref in benches/channel_setup.sp, VCM 0.9 V, VTH 1.06 V

The model leaves out the settling of the plates and the sampler, which the channel bench
shows to be complete (VSIG settling 0.0003 LSB at tt), and any memory beyond the last
input.

The noise sources are found by their terminals in the simulated netlist, not by device
name, because an extracted view renumbers its devices, splits wide ones into fingers and
adds dummies. The preamplifier's input pair is every nfet with its gate on INP or INN
and its source or drain on OUTP or OUTN, its loads are the pfets between VDDA and one
output, and the latch's input pair is every nfet in the latch with its gate on INP or
INN. A device with its source and drain on one net, or with its gate on the supply that
one of them sits on, is taken as a dummy and left out. The .noise parts of the fingers
of one device are added as powers. In the latch deck each input is loaded by the MIM
capacitors from its preamplifier output to VSSA and by that output's wiring
capacitance, the part between OUTP and OUTN placed between the two inputs. The
characterisation stops if a role has no device or the latch lacks the nets dp, dn, xp
and xn that the sources deck holds.

The threshold is found once at each corner and used three times. Every column's
offset is centred on it, because unequal capacitances in a drawn comparator can move
its threshold in a transient while its operating points show no offset. The memory deck
takes its inputs about it, so that a static threshold is not read as memory after
inputs of one sign. The noisy decision deck runs once, centred on the threshold rounded
to a whole input step, and the S-curve's mean is reported from VTH. The agreement
bench's characterisation finds the threshold as well.

The decision-noise decks also run alone as a command bench (``scripts/model_bench
decision``), which prints cmp_decision_noise_uv with its S-curve and flicker parts and
the threshold (cmp_threshold_uv) at the corner that signoff gives. That bench judges the
row comparator_decision_noise (signoff/comparator.toml) on 200 decisions at each of the
five inputs. The model takes the figure only into its noisy conversions, so it runs the
deck with 100 decisions at each input at a corner, where the sigma spreads by about 4 %
between seeds instead of about 3 % (109.3, 115.1 and 112.6 uV in three samples at tt on
the schematic) and moves sndr by less than 0.1 dB, and with 40 in a mismatch sample. There the
deck's comparator is the same nominal one, and only fpn, linearity and missing codes,
which the comparator's noise barely moves, are judged. The deck holds most of the
model's CPU time, and it runs in nine of CI's bench runs.

Measurements
------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Measurement
     - Conversions a column
   * - Trim
     - The production trim search (python/daylight_sar/trim.py) at VRST 1.25 V, noise on,
       fine ramps of 7 LSB each side of each carry
     - 4800
   * - lin_yield_pct, missing_code_columns
     - Code density of a ramp of dV from -2 to 1026 LSB, 12 steps an LSB, VRST 1.25 V,
       each column at its own trim code, noise on; DNL and INL as in
       python/daylight_sar/linearity.py. With about 0.3 LSB rms of noise a conversion,
       8 steps an LSB left a code of full width without a hit about once in 256 columns
       (design review item M8)
     - 12336
   * - fpn_sigma_lsb
     - Untrimmed (code 8), 64 noisy rows at dV 0 and 64 at 25 mV, VRST 1.25 V. The sigma
       over the columns of each column's mean code, the larger of the two
     - 128
   * - sndr_db
     - Column 0 at its trim code, 4096 rows, a sine of 2039 cycles (0.498 of the row
       rate) at -0.5 dBFS about dV 0.4 V, VRST drawn uniformly from 1.1 to 1.4 V each
       row, VSIG = VRST - dV, noise on. The same rows are run again with noise off and
       with the comparator's noise off, and the differences split the error into
       quantisation with the array's nonlinearity, kT/C and the comparator's noise in
       both conversions. The log gives that split and the decision noise that would
       reach 59 dB with the rest unchanged
     - 3 x 4096 on one column

The log also gives the DNL of codes 766 to 769 and 254 to 257 of column 0 without noise,
at the ramp benches' reset level and trim code, on a 0.01 LSB grid, beside the transistor
ramps (ramp_768 and ramp_256). The memory deck holds the plates on VCM sources, so a held
plate's return after another plate's step is not in the model (pending row
model_memory_switches), and at ss_cold only those ramps judge the two carries with it.

A run with mismatch converts 256 columns, about 4.4 million conversions. At the
nominal corners every column is the same draw, so 16 columns are run. Under Verilator a
conversion takes about 40 us on one core. On the extracted layouts a mismatch sample took
322 to 334 s of CPU time and a nominal corner 271 to 300 s, of which the decision-noise
deck took 162 to 176 s at the corners and 65 to 73 s in the samples, and the threshold
search about 21 s (clean-clone run of .ci/run at 782da05). The decision bench took 315
to 360 s a corner in the same run.
