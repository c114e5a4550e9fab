daylight-sar channel with mismatch, dark level and full-scale transfer at 25 MHz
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

* Mismatch moves the offsets that CDS must cancel and the gain, so each sample takes the
* dark and 8 LSB rows, one at each reset level, and the two ends of the transfer: dark
* at 1.1 V, 8 LSB below 1.4 V, 0.75 V below 1.4 V and 0.1 V below 1.1 V.
vtarget target 0 pwl(0 1.1 730n 1.1 732n 1.4 1210n 1.4 1212n 1.39375 1730n 1.39375
+ 1732n 1.4 2210n 1.4 2212n 0.65 2730n 0.65 2732n 1.1 3210n 1.1 3212n 1.0) td={t_first-10e-9}

.control
set num_threads=1
option klu
let tstop = t_first - 10e-9 + 4e-6
tran 0.1n $&tstop 0 1n
let vdd_logic = v(vddd)[0]
let vh = vdd_logic / 2
let lsb = 0.78125e-3

* A failed measure keeps its old value, so each one starts from an impossible value
* and any row that keeps it, or reads a logic level between the rails, voids the run.
let run_ok = 1

let code = 0 * vector(4)
let r = 0
while r < 4
  let t0 = t_first + r * 1e-6
  let tvalid = t0 + 950e-9
  let tcode = t0 + 955e-9
  let valid_at = -1
  meas tran valid_at find v(valid) at=$&tvalid
  if valid_at < 0.8 * vdd_logic
    echo "channel_mismatch: row $&r gave no VALID"
    let run_ok = 0
  end
  let this_code = 0
  let bit_index = 0
  while bit_index < 10
    let level = -1
    meas tran level find v(dcds$&bit_index) at=$&tcode
    if abs(level) > 0.2 * vdd_logic
      if abs(level - vdd_logic) > 0.2 * vdd_logic
        echo "channel_mismatch: row $&r, DCDS bit $&bit_index at $&level V is no logic level"
        let run_ok = 0
      end
    end
    let this_code = this_code + (level gt vh) * 2^bit_index
    let bit_index = bit_index + 1
  end
  let code[r] = this_code
  echo "row $&r: code $&this_code"
  let r = r + 1
end

* TOP against VTH at the end of conversion 1 of the dark row, where the comparator's
* offset and the array's mismatch show in an analog level beside the codes
let tconv1 = t_first + 419e-9
let top_conv1 = -1
meas tran top_conv1 find v(xdut.top) at=$&tconv1
if top_conv1 < 0
  echo "channel_mismatch: no TOP level at the end of conversion 1"
  let run_ok = 0
end
let top_conv1_mv = (top_conv1 - v(vth)[0]) * 1e3

* dark level, the signed worst of the dark row and the 8 LSB row less 7.5
let dark_low = code[0]
let dark_high = code[1] - 7.5
let dark_worst = dark_low
if abs(dark_high) > abs(dark_low)
  let dark_worst = dark_high
end

* transfer error at dV 0.75 and 0.1 V
let error_full = abs(code[2] - (0.75 / lsb - 0.5))
let error_low = abs(code[3] - (0.1 / lsb - 0.5))
let cds_error = error_full
if error_low > error_full
  let cds_error = error_low
end

if run_ok = 1
  echo "dcds_dark_lsb = $&dark_worst"
  echo "cds_error_lsb = $&cds_error"
  echo "top_conv1_mv = $&top_conv1_mv"
else
  echo "channel_mismatch: the run is void, so no figure is printed"
end

* run time for the CPU table in doc/runs
rusage totalcputime
.endc
.end
