daylight-sar channel at 25 MHz, pixel to code
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/sampler.sp
.include spice/cdac.sp
.include spice/refsw.sp
.include spice/trimsw.sp
.include spice/preamp.sp
.include spice/latch.sp
.include spice/bias.sp
.include spice/sar_logic.sp
.include spice/daylight_sar.sp
.include benches/pixel.sp
.param vdd=1.8 vddd=1.8
.param period=40e-9

.include benches/channel_setup.sp

* column target, reset and signal level of each row
vtarget target 0 pwl(0 1.1 730n 1.1 732n 1.4 1730n 1.4 1732n 1.1
+ 2210n 1.1 2212n 1.09375 2730n 1.09375 2732n 1.4 3210n 1.4 3212n 1.39375
+ 3730n 1.39375 3732n 1.1 4210n 1.1 4212n 1.0 4730n 1.0 4732n 1.1
+ 5210n 1.1 5212n 0.7 5730n 0.7 5732n 1.1 6210n 1.1 6212n 0.35
+ 6730n 0.35 6732n 1.4 7210n 1.4 7212n 1.3 7730n 1.3 7732n 1.4
+ 8210n 1.4 8212n 1.0 8730n 1.0 8732n 1.4 9210n 1.4 9212n 0.65) td={t_first-10e-9}

* Accuracy: the truncation tolerance that XSPICE sets (trtol 1) and a 1 ns step limit.
* With a truncation tolerance of 7 the latch decided 0 with 7 mV at its inputs at ff_hot.
* make convergence holds these codes to a run at reltol 1e-4 and a 0.5 ns limit
* (accuracy_tight=1) at every corner, and keeps the result in doc/runs/convergence.txt.
.param accuracy_tight=0
.csparam tight={accuracy_tight}

.control
set num_threads=1
option klu
let tstop = t_first - 10e-9 + 10e-6
if tight = 1
  option reltol=1e-4
  tran 0.05n $&tstop 0 0.5n
else
  tran 0.1n $&tstop 0 1n
end
let vdd_logic = v(vddd)[0]
let vh = vdd_logic / 2
let lsb = 0.78125e-3

* A failed measure keeps its old value, so each one starts from an impossible value
* and any row that keeps it, or reads a logic level between the rails, voids the run.
let run_ok = 1

* conversion gain from bit 8's step in c1 of row 0, an eighth of the array's swing
let t_before = t_first + 59e-9
let t_after = t_first + 78e-9
let b8_before = 0
let b8_after = 0
meas tran top_before find v(xdut.top) at=$&t_before
meas tran top_after find v(xdut.top) at=$&t_after
meas tran b8_before find v(xdut.b8) at=$&t_before
meas tran b8_after find v(xdut.b8) at=$&t_after
let b8_step = b8_after - b8_before
if abs(b8_step) < 0.2
  echo "channel: bit 8's plate did not move in c1 of the first row"
  let run_ok = 0
  let b8_step = 1
end
let alpha_meas = 4 * (top_after - top_before) / b8_step
echo "alpha = $&alpha_meas"

* conversion 1's MSB plate leaves VCM after the sampler has opened, row 1
let t_row1 = t_first + 1e-6
let vcm_level = v(vcm)[0]
let vmsb = vcm_level - 0.01
let t_open = -1
let t_msb = -1
meas tran t_open when v(xdut.sample)=$&vh fall=1 from=$&t_row1
meas tran t_msb when v(xdut.b9)=$&vmsb fall=1 from=$&t_row1
if t_open < 0 or t_msb < 0
  echo "channel: no sampler edge or MSB step in row 1"
  let run_ok = 0
end
let msb_after_open = (t_msb - t_open) * 1e9

* each row's code, input and internal levels
let code = 0 * vector(10)
let conv1_end = 0 * vector(10)
let sig_error = 0 * vector(10)
let sig_settle = 0 * vector(10)
let dv_lsb = 0 * vector(10)
let r = 0
while r < 10
  let t0 = t_first + r * 1e-6
  let tvalid = t0 + 950e-9
  let tcode = t0 + 955e-9
  let trst = t0 + 19e-9
  let tconv1 = t0 + 419e-9
  let tsig = t0 + 499e-9
  let topen = t0 + 519.5e-9
  let valid_at = -1
  meas tran valid_at find v(valid) at=$&tvalid
  if valid_at < 0.8 * vdd_logic
    echo "channel: row $&r gave no VALID"
    let run_ok = 0
  end
  let this_code = 0
  let bit_index = 0
  while bit_index < 10
    let level = -1
    meas tran level find v(dcds$&bit_index) at=$&tcode
    if abs(level) > 0.2 * vdd_logic
      if abs(level - vdd_logic) > 0.2 * vdd_logic
        echo "channel: row $&r, DCDS bit $&bit_index at $&level V is no logic level"
        let run_ok = 0
      end
    end
    let this_code = this_code + (level gt vh) * 2^bit_index
    let bit_index = bit_index + 1
  end
  let code[r] = this_code
  meas tran vrst_settled find v(vin) at=$&trst
  meas tran vsig_settled find v(vin) at=$&tsig
  meas tran top_open find v(xdut.top) at=$&topen
  meas tran top_closed find v(xdut.top) at=$&tsig
  meas tran top_conv1 find v(xdut.top) at=$&tconv1
  let this_dv = (vrst_settled - vsig_settled) / lsb
  let dv_lsb[r] = this_dv
  let this_sig = (top_open - vsig_settled) / lsb
  let sig_error[r] = this_sig
  let sig_settle[r] = (top_closed - vsig_settled) / lsb
  let this_conv1 = (top_conv1 - v(vth)[0]) / (lsb * alpha_meas)
  let conv1_end[r] = this_conv1
  echo "row $&r: code $&this_code, dV $&this_dv LSB, VSIG sample error $&this_sig LSB, TOP at end of conversion 1 $&this_conv1 LSB"
  let r = r + 1
end

* row time, ROW_START pin to VALID, rows 1 to 9
let t_cds = 0
let k = 1
while k < 10
  let next = k + 1
  let t_start = -1
  let t_valid = -1
  meas tran t_start when v(row_start)=$&vh rise=$&k
  meas tran t_valid when v(valid)=$&vh rise=$&next
  if t_start < 0 or t_valid < 0
    echo "channel: no ROW_START or VALID edge for row $&k"
    let run_ok = 0
  end
  let this_t = t_valid - t_start
  if this_t > t_cds
    let t_cds = this_t
  end
  let k = k + 1
end
let t_cds_us = t_cds * 1e6

* dark level: dark rows, and 8 LSB rows less 7.5
let dark = 0 * vector(4)
let dark[0] = code[0]
let dark[1] = code[1]
let dark[2] = code[2] - 7.5
let dark[3] = code[3] - 7.5
let dark_worst = dark[0]
let i = 1
while i < 4
  if abs(dark[i]) > abs(dark_worst)
    let dark_worst = dark[i]
  end
  let i = i + 1
end

* transfer error at dV 0.1, 0.4 and 0.75 V, rows 4 to 9
let dv_set = 0 * vector(10)
let dv_set[4] = 0.1
let dv_set[5] = 0.4
let dv_set[6] = 0.75
let dv_set[7] = 0.1
let dv_set[8] = 0.4
let dv_set[9] = 0.75
let cds_error = 0
let i = 4
while i < 10
  let this_error = abs(code[i] - (dv_set[i] / lsb - 0.5))
  if this_error > cds_error
    let cds_error = this_error
  end
  let i = i + 1
end

* end-to-end gain, codes per LSB of input between dV 0.1 and 0.75 V at both reset levels
let gain_low = (code[6] - code[4]) / (dv_lsb[6] - dv_lsb[4])
let gain_high = (code[9] - code[7]) / (dv_lsb[9] - dv_lsb[7])
let gain_e2e = (gain_low + gain_high) / 2

* conversion 1 ends within an LSB of the threshold
let conv1_worst = conv1_end[0]
let i = 1
while i < 10
  if abs(conv1_end[i]) > abs(conv1_worst)
    let conv1_worst = conv1_end[i]
  end
  let i = i + 1
end

* VSIG sample at VRST 1.4 V and dV 0.75 V, with the sampler's injection on opening, and
* its settling alone just before the sampler opens
let vsig_error = sig_error[9]
let vsig_settle = sig_settle[9]

* analog power over row 5
let t_power = t_first + 5e-6
let t_power_end = t_power + 1e-6
meas tran idda avg i(vdda) from=$&t_power to=$&t_power_end
let p_analog = -idda * v(vdda_src)[0] * 1e6

* TOPL range
let t_topl = t_first + 10e-9
meas tran topl_low min v(xdut.topl) from=$&t_topl to=$&tstop
meas tran topl_high max v(xdut.topl) from=$&t_topl to=$&tstop

if run_ok = 1
  echo "t_cds_us = $&t_cds_us"
  echo "dcds_dark_lsb = $&dark_worst"
  echo "cds_error_lsb = $&cds_error"
  echo "p_analog_uw = $&p_analog"
  echo "vsig_error_lsb = $&vsig_error"
  echo "vsig_settle_lsb = $&vsig_settle"
  echo "gain_e2e = $&gain_e2e"
  echo "conv1_top_lsb = $&conv1_worst"
  echo "msb_after_open_ns = $&msb_after_open"
  echo "topl_min_v = $&topl_low"
  echo "topl_max_v = $&topl_high"
else
  echo "channel: the run is void, so no figure is printed"
end

* run time for the CPU table in doc/runs
rusage totalcputime
.endc
.end
