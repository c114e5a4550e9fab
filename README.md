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
tree (commit ce341c4), which runs `signoff run` on both configurations. The channel,
channel35, vcm_return and agreement benches simulate the extracted DAC array and every
other block its schematic, so signoff labels those rows as met on the schematic. The
model rows come from the real-number model characterised at the same corner
(doc/model.rst). A row with samples gives one value a fixed-seed mismatch sample. A row
marked open stands in signoff/pending with its reason. Every row of the specification
and of the project, at each corner and with its source, is in doc/results.rst, which
`make results` writes from the same run and the datasheet (doc/datasheet.rst) includes.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| row_time, channel.t_cds_us | at most 1 us | 0.9605 | 0.9619 | 0.96 | met, extracted array |
| dark_level, channel.dcds_dark_lsb | at least -1.5, at most 1.5 LSB | -0.5 | 0.5 | 0.5 | met, extracted array |
| comparator_speed, comparator.t_resolve_ns | at most 10 ns |  | 6.61 |  | met, schematic |
| fpn, model.fpn_sigma_lsb | at most 0.5 LSB | 0.3254, 0.4434, 0.3628 |  |  | met, model |
| linearity, model.lin_yield_pct | at least 95 % | 0, 0, 0 |  |  | open, model |
| missing_codes, model.missing_code_columns | at most 0 columns | 256, 256, 256 |  |  | open, model |
| sndr, model.sndr_db | at least 56 dB | 55.65 | 41.64 | 57.03 | open, model |
| power, channel.p_analog_uw | at most 100 uW | 82.53 |  |  | met, extracted array |
| function_tt, channel.cds_error_lsb | at most 16 LSB | 1.5 |  |  | met, extracted array |
| function, channel.cds_error_lsb | at most 16 LSB | 1.5 | 0.5 | 4.5 | met, extracted array |
| agreement, agreement.max_diff_lsb | at most 1 LSB | 1 | 2 | 1 | open, model and extracted array |
| logic_bench, logic.failures | at most 0 conversions | 0 |  |  | met, logic simulation |
| logic_reset, logic.unknown_outputs | at most 0 outputs | 0 |  |  | met, logic simulation |
| flow_routing, flow.route_violations | at most 0 violations | 0 |  |  | met, routed logic |
| setup_slack, flow.setup_slack_ns | at least 0 ns | 0.032 |  |  | met, routed logic |
| hold_slack, flow.hold_slack_ns | at least 0 ns | 0.169 |  |  | met, routed logic |
| sndr_stretch, model.sndr_db | at least 59 dB | 55.65 | 41.64 | 57.03 | stretch, printed, model |
| row_time_35mhz, channel35.t_cds_us | at most 0.72 us | 0.6862 | 0.6877 | 0.6857 | stretch, printed, extracted array |

The model's linearity, missing-code and SNDR rows are open because of the comparator's
memory after large inputs (design review item M5, failure note
comparator_memory_large_input). The same model without the memory term meets them, with
100 % of the columns within the limits and 57.4 to 58.0 dB. The planted faults
boost_precharge_missing, trim_unit_on_top and reversal_skips_lsb are caught, and
preamp_pair_minimum waits on its open sndr row. CI took 42 minutes on 8 cores against the
30-minute aim (signoff/pending, ci_time).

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
were planned. The logic bench of signoff (tests/logic, `make test-logic`) checks 577
planned conversions around the ideal real-number model in Icarus and prints the failed
ones as a figure, and its reset test counts outputs that are unknown after reset, at
power-up and in mid-row. The logic is hardened by flow/harden (doc/flow.rst).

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
