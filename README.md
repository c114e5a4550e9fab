# daylight-sar

daylight-sar is a one-column 10-bit SAR ADC hard macro for the column-parallel readout of
a CMOS image sensor, in SKY130 at 1.8 V. In one 1.0 us row at 25 MHz it samples a pixel's
reset level and signal level and returns DCDS, the code of their difference. Pixel reset
noise and the comparator offset are cancelled inside the capacitor DAC by
reference-reversal CDS: after the reset conversion every plate but the MSB's is set to
the reference opposite its decision while the signal is sampled, and a second
conversion of the top plate, complemented, gives reset minus signal. The analog blocks
are hand-written SPICE on the kit's nfet_01v8, pfet_01v8 and cap_mim_m3_1, and the
sequencer and SAR register are SystemVerilog.

```
                 VREFP VCM VREFN                    TRIM[3:0]
                        |                               |
             +----------+-----------+           +-------+-------+
             |  refsw x10 (B9..B0)  |<-UP,DN-+  |    trimsw     |
             +----------+-----------+        |  +-------+-------+
                        |                    |          |
 VIN --[sampler]-- TOP =[cdac 5+5 split, bridge, trim bank]= TOPL --[sampler]-- VCM
                    |                        |
                    +--[preamp]--[latch]-- CMP --> [sar_logic] --> DCDS[9:0], VALID
                  VTH --^    ^                        ^
              IBIAS --[bias] +-- CLK              CLK, RST_N, ROW_START
```

## Results

The figures below come from `make test` as .ci/run calls it on a clean clone of this
tree, which runs `signoff run` on both configurations; the files are
build/signoff/daylight_sar/report.json and build/signoff/cdac/report.json. The channel
benches simulate the extracted DAC array, and every other block its schematic, so
signoff labels those rows as met on the schematic. A row marked open stands in
signoff/pending with its reason.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| row_time, channel.t_cds_us | at most 1.0 us | 0.9598 | 0.9605 | 0.9595 | met, extracted array |
| dark_level, channel.dcds_dark_lsb | within +/-1.5 LSB | 0.5 | 0.5 | 0.5 | met, extracted array |
| comparator_speed, comparator.t_resolve_ns | at most 10 ns at ss_cold | | 6.61 | | met |
| power, channel.p_analog_uw | at most 100 uW at tt | 82.1 | | | met, extracted array |
| function_tt, channel.cds_error_lsb | at most 16 LSB at tt | 2.5 | | | met, extracted array |
| function, channel.cds_error_lsb | at most 16 LSB | 2.5 | 5.5 | 8.5 | met, extracted array |
| row_time_35mhz (stretch), channel35.t_cds_us | at most 0.72 us | 0.6855 | 0.6862 | 0.6853 | met, extracted array |
| fpn, linearity, missing_codes, sndr, sndr_stretch, agreement | model rows | | | | open, the model is not built |
| logic_bench, logic_reset, flow_routing, setup_slack, hold_slack | logic rows | | | | open, not built |

The project's own rows hold the block budgets of the plan, the mismatch runs and the
review's cases. All are on schematics except the channel's and the array's.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| dark_level_mismatch, channel.dcds_dark_lsb, 3 samples | within +/-1.5 LSB | -0.5, 0.5, 0.5 | | | met, extracted array |
| function_mismatch, channel.cds_error_lsb, 3 samples | at most 16 LSB | 2.5, 2.5, 2.5 | | | met, extracted array |
| comparator_offset, comparator_offset.offset_6sigma_mv, 2 samples | at most 40 mV | 35.5, 25.5 | 36.4, 26.4 | 37.6, 27.3 | met |
| comparator_offset_max, comparator_offset.offset_max_mv, 2 samples | at most 40 mV | 12.2, 7.4 | 12.8, 8.0 | 14.1, 9.7 | met |
| preamp_loop_gain, comparator_offset.preamp_loop_gain_max, 2 samples | at most 1 | 0.74, 0.60 | 0.77, 0.60 | 0.70, 0.58 | met |
| comparator_memory, comparator_memory.cmp_memory_min_uv | at most 400 uV | 400 | 400 | 400 | met |
| trim_far_plate, trimsw.top_closure_lsb | within +/-0.1 LSB | -0.0004 | -0.0026 | -0.0013 | met |
| sampler_on_resistance, sampler.ron_kohm_max | at most 2 kOhm | 0.71 | 0.74 | 0.75 | met |
| sampler_boost_voltage, sampler.boost_vmax_v | at most 1.95 V at ff_hot | | | 1.919 | met |
| sampler_injection_gain, sampler.inj_gain_pct | at most 0.5 % | 0.063 | 0.061 | 0.053 | met |
| sampler_injection_nonlinearity, sampler.inj_nonlin_lsb | at most 0.3 LSB | 0.042 | 0.036 | 0.055 | met |
| sampler_top_load, sampler.ctop_ff | at most 5 fF | 1.45 | 1.56 | 1.32 | met |
| sampler_leakage, sampler.leak_top_na | at most 0.4 nA at ff_hot | | | 0.0014 | met |
| refsw_settling, refsw.refsw_settle_ns | at most 5 ns | 3.06 | 16.9 | 2.19 | open at ss_cold, a lone plate's return to VCM |
| refsw_break_before_make, refsw.refsw_bbm_ns | at least 0.3 ns | 0.45 | 0.57 | 0.375 | met |
| refsw_vcm_return, vcm_return.vcm_return_ns | at most 20 ns | 1.84 | 13.1 | 1.06 | met, extracted array |
| preamp_gain, comparator.preamp_gain | at least 6 | 9.47 | 9.37 | 9.30 | met |
| preamp_tail, comparator.tail_ua | at most 30 uA | 29.6 | 29.5 | 29.6 | met |
| preamp_noise, comparator_noise.preamp_noise_uv | at most 120 uV | 89.6 | 83.1 | 99.1 | met |
| carry_residue, cdac_carry.carry_residue_lsb (signoff/cdac.toml) | within +/-0.1 LSB | 0.040 | -0.051 | 0.029 | met, extracted array |

The drawn array passes the kit's DRC and LVS against spice/cdac.sp in signoff/cdac.toml,
which ends SIGNOFF PASS. It is 20.0 by 153.0 um, and its best trim codes are 8, 9 and 5
at tt, ss_cold and ff_hot, with 5 or more codes to spare.

At tt the channel bench reads the dark rows as 0 and 0, the 8 LSB rows as 8 and 7, and
dV of 0.1, 0.4 and 0.75 V as 127, 514 and 960 from a 1.1 V reset level and 126, 509 and
960 from 1.4 V. Its end-to-end gain (gain_e2e) is 1.0018 at tt, 0.9952 at ss_cold and
1.0084 at ff_hot, against the references set for 1 at tt. The MSB step near VTH gives
alpha 0.942 at tt, 0.949 at ss_cold and 0.933 at ff_hot. The row whose reset level is
below VTH reads 1023 in the channel35 bench at every corner. Two planted faults are
caught: the boost capacitor's precharge left out fails sampler_on_resistance, and a trim
unit joined to TOP fails LVS.

## Use

These commands set the project up and run it on a machine with the tools of its image
(ngspice 45 with its Icarus interface, Icarus Verilog, Verilator, Yosys, OpenROAD and its stock flow, Magic, Netgen, KLayout and
`signoff`):

    make channel     # the channel at typical, 25 MHz, pixel to code: prints the codes
    make model       # the real-number model under Verilator
    make flow        # the logic through the stock OpenROAD flow, with its timing
    .ci/run          # installs the packages, builds, and runs the tests (make test)

Recorded runs outside CI:

| Target | Run | Result |
|---|---|---|
| `make dark-vcm-high` | the channel at tt with VCM 2 mV above the midpoint of the references, which must fail dark_level | -2.5 LSB on the first landing's schematic |
| `make convergence` | the codes of every row of channel and channel35 at each corner against reltol 1e-4 and a 0.5 ns step limit | doc/runs/convergence.txt |
| `make datasheet-figures` | the model at tt with two mismatch samples and the comparator at ss_cold over its input, then the datasheet's curves | doc/figures |
| `make results` | the datasheet's table of every row from the last `make test` | doc/results.rst |
| `make crossings` | each block's shortest bench at ss_hot, ff_hot_low, ss_cold_lowrc and ff_hot_highrc (crossings/daylight_sar.toml) | doc/runs/crossings.txt |

`make test` builds the logic for ngspice's Icarus interface and the model for Verilator, checks the synthesis,
runs the logic testbench and the Python tests, draws the DAC array, then runs `signoff
run` on each configuration in signoff/ side by side and prints signoff/pending. The
Python code uses gdstk, numpy, scipy and matplotlib from requirements.txt, installed
into build/venv. The project needs `signoff`, the sign-off command of the
machine image, to judge it. The last line of a run gives the verdict, and only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that every item that failed stands in
signoff/pending with its reason.

## Layout of the project

| Path | Contents |
|---|---|
| spice/ | One subcircuit a block: sampler, cdac, refsw, trimsw, topswitch, preamp, latch, bias, the logic's ngspice wrapper with the routed logic's delays (logic_delay.sp, generated by flow/harden) and the analog top daylight_sar.sp |
| rtl/ | The CDS sequencer and SAR register (sar_logic.sv), its d_cosim wrapper and its testbench |
| flow/ | The logic's configuration for the stock OpenROAD flow, its SDC and the script that hardens and times it (`make flow`, doc/flow.rst) |
| benches/ | ngspice decks: channel, channel35, agreement (the transistor rows of the agreement bench), comparator, comparator_noise, comparator_memory, comparator_offset, sampler, refsw, vcm_return, trimsw, cdac_carry, and the pixel model |
| model/ | The real-number model, one module a block around rtl/sar_logic.sv, and its Verilator harness (`make model`, doc/model.rst) |
| signoff/ | The configurations (daylight_sar, and cdac for the drawn array), the locked limits and the pending list |
| layout/ | The DAC array in gdstk (cdac.py, `make layout`) and its datasheet picture (plot_cdac.py, `make layout-figure`) |
| crossings/ | The configuration that adds the crossing corners for `make crossings` |
| python/ | The daylight_sar package: the trim search (trim.py) and the DNL and INL measurement (linearity.py), with their unittest tests (`make test-python`), and the model's characterisation, model bench and agreement bench |
| scripts/ | run_signoff, which `make test` calls, model_bench, which the model and agreement benches call, compare_codes for `make convergence`, and the datasheet's figure and table scripts |
| tests/logic/ | The self-checking logic bench around the ideal column model (logic_tb.sv), the Icarus reset test (reset_tb.sv) and run_logic, the logic bench of signoff |
| tests/faults/ | Planted faults, each a patch whose first lines say it is a deliberate test bug |
| doc/ | The datasheet, the model, the hardened logic, the design review, the notes on design failures (failures/), the recorded runs (runs/) and the figures |

## Operating point

| Quantity | Value |
|---|---|
| VCM | 0.90 V |
| VREFP, VREFN | VCM +/- 0.4 V/gain_ref, gain_ref = 0.97431, the end-to-end gain at tt from the channel bench |
| VTH | 1.06 V |
| Input | VRST 1.1 to 1.4 V, VSIG 0.3 to 1.4 V, dV = VRST - VSIG from 0 to 0.8 V |
| IBIAS | 5 uA into the pin |
| Transfer | dV = (DCDS + 1/2) LSB, LSB = 0.78125 mV |

The bench pixel is a 4/0.5 source follower with a row-select device, a 40 uA column sink
and a 1 pF column line. After the plates reverse, TOP can sit 0.72 V above VSIG, so the
pixel must bring the column back within the 80 ns VSIG window with 1.2 pF on it.
ROW_START is launched 1 ns after a falling CLK edge and sampled at the next rising edge,
which starts the row. The row time is taken from the ROW_START pin to VALID.

## Logic

sar_logic holds a 25-state row counter and the SAR register. The row starts at the
rising CLK edge that samples ROW_START high (c0), which is honoured only from idle or in
c24. The sampler, closed since the previous row's end, opens at the falling edge of c0.
Conversion 1 decides one bit a cycle from c1 to c10, and each decision is captured at
the falling edge and moves its plate at once. At the falling edge of c10 the plates take
the reference opposite their decision (the MSB stays at VREFN), the sampler tracks VSIG
and eq is asserted. The sampler opens at the falling edge of c12 (an 80 ns VSIG window),
the plates return to VCM at the rising edge of c13, and eq is released at its falling
edge, a whole cycle before conversion 2 decides its MSB. Conversion 2 runs from c14 to
c23, and at the falling edge of c23 DCDS takes the complement of D2, or 1023 when the
MSB of D1 is 0, and VALID pulses for one cycle, 940 ns after c0. Back-to-back rows leave
an 80 ns VRST window. RST_N low closes the sampler, returns the plates to VCM, holds the
latch clock low and clears DCDS and VALID.

| Port | Direction | Asserted | Meaning |
|---|---|---|---|
| clk, rst_n, row_start | in | rst_n low | macro clock, reset, row start |
| cmp | in | high | TOP was above VTH |
| sample | out | high | TOP tracks VIN, TOPL held at VCM |
| eq | out | high | preamplifier outputs shorted |
| up[9:0], dn[9:0] | out | high | plate to VREFP, plate to VREFN |
| dcds[9:0], valid | out | valid high | result of the row |

`make test-rtl` runs a testbench of the RTL around an ideal DAC and comparator: 31
checks of codes, the row schedule, mid-row ROW_START and RST_N, and back-to-back rows.
A failed check is printed and listed, and the run fails only when fewer checks ran than
were planned.

In ngspice the RTL runs under Icarus through d_cosim, with bridges of 100 ps edges and
the routed logic's worst clock-to-output delay: 1.39, 2.87 and 0.94 ns at tt, ss_cold
and ff_hot, from flow/harden (spice/logic_delay.sp).
The wrapper has one input vector and two output vectors (controls and code), because
ngspice 45's Icarus interface mishandles a port wider than 32 bits. The analog top also
equalises the preamplifier for a few ns after every falling CLK edge, while a plate
moves.

## Trim search and linearity

The bridge trim code of a column is chosen by `daylight_sar.trim.search_trim` from two
fixed programs of input differences, which a model can convert in one call each. A 1 LSB ramp of +/-32 LSB at trim code 8 first finds the carries at codes 256,
384, 512, 640 and 768. Every one of the 16 trim codes then gets a ramp of 0.25 LSB steps
over +/-7 LSB around each carry in the model bench (+/-5 LSB by default). The carry step is the width of codes 32k-2 to 32k+1 less
4 LSB, scaled by 31/28 because a bridge error also moves the three sub-DAC codes of the
span, and it is averaged over the five carries. A straight line is fitted to the 16
carry steps and the code nearest its zero is chosen. The search takes 4800 conversions a
column in the model bench (320 to locate and 4480 for the program). A ramp that does not span its four
codes, or a carry step that moves less than 0.03 LSB a trim code, fails the search.

`daylight_sar.linearity` gives DNL, end-point INL and missing codes from a code-density
histogram or from the 1023 transition levels. End codes 0 and 1023 are excluded, and a
histogram must hold both of them, so that the ramp is known to have overdriven the
range. A column passes when its worst |DNL| is at most 0.9 LSB and its worst |INL| at
most 1.5 LSB with no missing code. The set of columns meets the specification's
linearity row when at least 95 % of them pass and none has a missing code.
