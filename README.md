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

Every figure below comes from the schematic (no layout is drawn yet, and the DAC array
carries its estimated wire loads) and from one `signoff run signoff/daylight_sar.toml` of
this tree, whose figures are in build/signoff/daylight_sar/report.json. A row marked open
stands in signoff/pending with its reason.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| row_time, channel.t_cds_us | at most 1.0 us | 0.9996 | 0.9996 | 0.9996 | met on the schematic |
| dark_level, channel.dcds_dark_lsb | within +/-1.5 LSB | 0.5 | 3.5 | 3.5 | open at ss_cold and ff_hot |
| comparator_speed, comparator.t_resolve_ns | at most 10 ns at ss_cold | | 2.21 | | met |
| power, channel.p_analog_uw | at most 100 uW at tt | 73.2 | | | met |
| function_tt, channel.cds_error_lsb | at most 16 LSB at tt | 1.5 | | | met |
| function, channel.cds_error_lsb | at most 16 LSB | 1.5 | 56.5 | 6.5 | open at ss_cold |
| row_time_35mhz (stretch), channel35.t_cds_us | at most 0.72 us | 0.7139 | 0.7139 | 0.7139 | met |
| fpn, linearity, missing_codes, sndr, sndr_stretch, agreement | model rows | | | | open, the model is not built |
| logic_bench, logic_reset, flow_routing, setup_slack, hold_slack | logic rows | | | | open, not built |

The project's own rows hold the block budgets of the plan and the second review's trim
case:

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| trim_far_plate, trimsw.top_closure_lsb | within +/-0.1 LSB | -0.0004 | -0.0054 | -0.0015 | met |
| sampler_on_resistance, sampler.ron_kohm_max | at most 4 kOhm | 3.98 | 58.2 | 1.25 | open at ss_cold |
| sampler_injection_gain, sampler.inj_gain_pct | at most 0.5 % | 0.319 | 0.230 | 0.436 | met |
| sampler_injection_nonlinearity, sampler.inj_nonlin_lsb | at most 0.3 LSB | 0.274 | 0.190 | 0.339 | open at ff_hot |
| sampler_top_load, sampler.ctop_ff | at most 5 fF | 4.98 | 5.32 | 4.61 | open at ss_cold |
| refsw_settling, refsw.refsw_settle_ns | at most 5 ns | 3.68 | 36.5 | 2.62 | open at ss_cold |
| refsw_break_before_make, refsw.refsw_bbm_ns | at least 0.3 ns | 0.48 | 0.62 | 0.40 | met |
| preamp_gain, comparator.preamp_gain | at least 6 | 7.12 | 7.58 | 6.44 | met |
| preamp_tail, comparator.tail_ua | at most 30 uA | 24.5 | 24.4 | 24.6 | met |
| preamp_noise, comparator_noise.preamp_noise_uv | at most 120 uV | 172 | 159 | 191 | open |

At tt the channel bench reads dark rows as 0 and 0, the 8 LSB rows as 8 and 7, and dV
of 0.1, 0.4 and 0.75 V as 127, 511 and 957 from a 1.1 V reset level and 127, 510 and
958 from 1.4 V. It prints alpha = 0.9711 (the references use 0.9713, from an earlier tt
run of the same schematic), a VSIG sampling error of 0.0001 LSB at VRST 1.4 V and dV
0.75 V, TOPL between 0.41 and 1.31 V, and TOP within 1.0 LSB of VTH at the end of
conversion 1. The row whose reset level is below VTH reads 1023 in the channel35 bench,
because eleven rows at 25 MHz would not fit the 10 us transient of the channel bench.

## Use

Two commands set the project up and run it on a machine with the tools of its image
(ngspice 45 with its Icarus interface, Icarus Verilog, Yosys and `signoff`):

    make channel     # the channel at typical, 25 MHz, pixel to code: prints the codes
    .ci/run          # installs the packages, builds, and runs the tests (make test)

`make dark-vcm-high` is a recorded run outside CI: the channel at tt with VCM 2 mV above
the midpoint of the references, which must fail dark_level (it reads -2.5 LSB).

`make test` builds the logic for ngspice's Icarus interface, checks its synthesis,
runs the logic testbench, then runs `signoff run` on each configuration in signoff/ and
prints signoff/pending. The project needs `signoff`, the sign-off command of the
machine image, to judge it. The last line of a run gives the verdict, and only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that every item that failed stands in
signoff/pending with its reason.

## Layout of the project

| Path | Contents |
|---|---|
| spice/ | One subcircuit a block: sampler, cdac, refsw, trimsw, preamp, latch, bias, the logic's ngspice wrapper and the analog top daylight_sar.sp |
| rtl/ | The CDS sequencer and SAR register (sar_logic.sv), its d_cosim wrapper and its testbench |
| benches/ | ngspice decks: channel, channel35, comparator, comparator_noise, comparator_memory, comparator_offset, sampler, refsw, vcm_return, trimsw, cdac_carry, and the pixel model |
| signoff/ | The configurations (daylight_sar, and cdac for the drawn array), the locked limits and the pending list |
| layout/ | The DAC array in gdstk (cdac.py, `make layout`) and its datasheet picture (plot_cdac.py, `make layout-figure`) |
| tests/faults/ | Planted faults, each a patch whose first lines say it is a deliberate test bug |
| doc/ | The design review, the notes on design failures and the figures |

## Operating point

| Quantity | Value |
|---|---|
| VCM | 0.90 V |
| VREFP, VREFN | VCM +/- 0.4 V/alpha, alpha = 0.9713 at tt from the channel bench |
| VTH | 1.06 V |
| Input | VRST 1.1 to 1.4 V, VSIG 0.3 to 1.4 V, dV = VRST - VSIG from 0 to 0.8 V |
| IBIAS | 5 uA into the pin |
| Transfer | dV = (DCDS + 1/2) LSB, LSB = 0.78125 mV |

The bench pixel is a 4/0.5 source follower with a row-select device, a 40 uA column sink
and a 1 pF column line. After the plates reverse, TOP can sit 0.72 V above VSIG, so the
pixel must bring the column back within the 100 ns VSIG window with 1.2 pF on it.
ROW_START is launched 1 ns after a falling CLK edge and sampled at the next rising edge,
which starts the row. The row time is taken from the ROW_START pin to VALID.

## Logic

sar_logic holds a 25-state row counter and the SAR register. The row starts at the
rising CLK edge that samples ROW_START high (c0), which is honoured only from idle or in
c24. Conversion 1 decides one bit a cycle from c2 to c11, and each decision is captured
at the falling edge and moves its plate at once. At the falling edge of c11 the plates
take the reference opposite their decision (the MSB stays at VREFN) and the sampler
tracks VSIG. It opens at the rising edge of c14, and the plates return to VCM at the
falling edge. Conversion 2 runs from c15 to c24, and at the falling edge of c24 DCDS
takes the complement of D2, or 1023 when the MSB of D1 is 0, and VALID pulses for one
cycle. RST_N low closes the sampler, returns the plates to VCM, holds the latch clock
low and clears DCDS and VALID.

| Port | Direction | Asserted | Meaning |
|---|---|---|---|
| clk, rst_n, row_start | in | rst_n low | macro clock, reset, row start |
| cmp | in | high | TOP was above VTH |
| sample | out | high | TOP tracks VIN, TOPL held at VCM |
| eq | out | high | preamplifier outputs shorted |
| up[9:0], dn[9:0] | out | high | plate to VREFP, plate to VREFN |
| dcds[9:0], valid | out | valid high | result of the row |

`make test-rtl` runs a testbench of the RTL around an ideal DAC and comparator: 33
checks of codes, the row schedule, mid-row ROW_START and RST_N, and back-to-back rows.
A failed check is printed and listed, and the run fails only when fewer checks ran than
were planned.

In ngspice the RTL runs under Icarus through d_cosim, with bridges of 100 ps edges and
a 0.5 ns output delay that stands in for the hardened logic's clock to output delay.
The wrapper has one input vector and two output vectors (controls and code), because
ngspice 45's Icarus interface mishandles a port wider than 32 bits. The analog top also
equalises the preamplifier for a few ns after every falling CLK edge, while a plate
moves.
