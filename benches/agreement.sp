daylight-sar channel rows for the model's agreement, 25 MHz, pixel to code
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

* VRST 1.4 V in every row, dV 8 LSB, 0.4 and 0.75 V. The first row is 8 LSB rather than
* dark, because a dark row reads code 0 on both sides and a negative difference would
* clip there unseen.
vtarget target 0 pwl(0 1.4 210n 1.4 212n 1.39375 730n 1.39375 732n 1.4 1210n 1.4 1212n 1.0
+ 1730n 1.0 1732n 1.4 2210n 1.4 2212n 0.65) td={t_first-10e-9}

.control
set num_threads=1
option klu
let tstop = t_first - 10e-9 + 3e-6
tran 0.1n $&tstop 0 1n
let vdd_logic = v(vddd)[0]
let vh = vdd_logic / 2
let run_ok = 1

let r = 0
while r < 3
  let t0 = t_first + r * 1e-6
  let tvalid = t0 + 950e-9
  let tcode = t0 + 955e-9
  let trst = t0 + 19e-9
  let tsig = t0 + 499e-9
  let valid_at = -1
  meas tran valid_at find v(valid) at=$&tvalid
  if valid_at < 0.8 * vdd_logic
    echo "agreement: row $&r gave no VALID"
    let run_ok = 0
  end
  let this_code = 0
  let bit_index = 0
  while bit_index < 10
    let level = -1
    meas tran level find v(dcds$&bit_index) at=$&tcode
    if abs(level) > 0.2 * vdd_logic
      if abs(level - vdd_logic) > 0.2 * vdd_logic
        echo "agreement: row $&r, DCDS bit $&bit_index at $&level V is no logic level"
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
    echo "agreement: row $&r has no settled VRST or VSIG"
    let run_ok = 0
  end
  echo "row $&r: code $&this_code vrst $&vrst_settled vsig $&vsig_settled"
  let r = r + 1
end
if run_ok = 1
  echo "agreement rows done"
end
.endc
.end
