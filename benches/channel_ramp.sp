daylight-sar channel rows on one reset level, for the code-edge ramp at 25 MHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/sampler.sp
.include spice/cdac.sp
.include spice/refsw.sp
.include spice/trimsw.sp
.include spice/topswitch.sp
.include spice/preamp.sp
.include spice/latch.sp
.include spice/bias.sp
.include spice/sar_logic.sp
.include spice/daylight_sar.sp
.include benches/pixel.sp
.param vdd=1.8 vddd=1.8
.param period=40e-9

.include benches/channel_setup.sp

* The ramp bench (python/daylight_sar/ramp.py) sets trim_code and ramp_rows, and writes
* the column target for its rows in place of this one: VRST 1.25 V, and one VSIG a row
* from 212 to 730 ns of the row. As it stands the deck converts one row at dV 768.5 LSB.
.param ramp_rows=1
.csparam rows={ramp_rows}
.csparam cycle={period}
vtarget target 0 pwl(0 1.25 210n 1.25 212n 0.649609 730n 0.649609 732n 1.25) td={t_first-10e-9}
.save v(xdut.outp) v(xdut.outn) v(xdut.latch_clk)

.control
set num_threads=1
option klu
let tstop = t_first - 10e-9 + rows * 1e-6
tran 0.1n $&tstop 0 1n
let vdd_logic = v(vddd)[0]
let vh = vdd_logic / 2
let lsb = 0.78125e-3
let run_ok = 1

let r = 0
while r < rows
  let t0 = t_first + r * 1e-6
  let tvalid = t0 + 950e-9
  let tcode = t0 + 955e-9
  let trst = t0 + 19e-9
  let tsig = t0 + 499e-9
  let valid_at = -1
  meas tran valid_at find v(valid) at=$&tvalid
  if valid_at < 0.8 * vdd_logic
    echo "ramp: row $&r gave no VALID"
    let run_ok = 0
  end
  let this_code = 0
  let bit_index = 0
  while bit_index < 10
    let level = -1
    meas tran level find v(dcds$&bit_index) at=$&tcode
    if abs(level) > 0.2 * vdd_logic
      if abs(level - vdd_logic) > 0.2 * vdd_logic
        echo "ramp: row $&r, DCDS bit $&bit_index at $&level V is no logic level"
        let run_ok = 0
      end
    end
    let this_code = this_code + (level gt vh) * 2^bit_index
    let bit_index = bit_index + 1
  end
  let vrst_settled = -1
  let vsig_settled = -1
  meas tran vrst_settled find v(vin) at=$&trst
  meas tran vsig_settled find v(vin) at=$&tsig
  if vrst_settled < 0 or vsig_settled < 0
    echo "ramp: row $&r has no settled VRST or VSIG"
    let run_ok = 0
  end
  let dv_row = (vrst_settled - vsig_settled) / lsb

  * preamplifier output at the latch clock's edge of each decision of conversion 2,
  * bit 9 in c14 down to bit 0 in c23
  let bit_index = 9
  while bit_index >= 0
    let t_cycle = t0 + (23 - bit_index) * cycle - 2e-9
    let t_latch = -1
    let outp_edge = -1
    let outn_edge = -1
    meas tran t_latch when v(xdut.latch_clk)=$&vh rise=1 from=$&t_cycle
    meas tran outp_edge find v(xdut.outp) at=$&t_latch
    meas tran outn_edge find v(xdut.outn) at=$&t_latch
    if t_latch < t_cycle or outp_edge < 0 or outn_edge < 0
      echo "ramp: row $&r has no latch edge or preamplifier output for bit $&bit_index"
      let run_ok = 0
    end
    let x_edge = outp_edge - outn_edge
    echo "edge $&r $&bit_index $&x_edge"
    let bit_index = bit_index - 1
  end
  echo "row $&r: code $&this_code dv $&dv_row"
  let r = r + 1
end
if run_ok = 1
  echo "ramp rows done"
end
rusage totalcputime
.endc
.end
