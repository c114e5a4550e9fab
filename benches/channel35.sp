daylight-sar channel at 35 MHz, row time, the first row after reset and the forced code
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
.param period=28.5714e-9

.include benches/channel_setup.sp

* column target: the first row after reset, 0.4 V below 1.25 V, then a reset level below
* VTH (1.0 V) and 0.75 V below 1.4 V
vtarget target 0 pwl(0 1.25 152.86n 1.25 154.86n 0.85 524.29n 0.85 526.29n 1.0
+ 867.14n 1.0 869.14n 0.8 1238.57n 0.8 1240.57n 1.4 1581.43n 1.4 1583.43n 0.65)
+ td={t_first-10e-9}

* Accuracy: the truncation tolerance that XSPICE sets (trtol 1) and a 1 ns step limit.
* With a truncation tolerance of 7 the latch decided 0 with 7 mV at its inputs at ff_hot.
* make convergence holds these codes to a run at reltol 1e-4 and a 0.5 ns limit
* (accuracy_tight=1) at every corner, and keeps the result in doc/runs/convergence.txt.
.param accuracy_tight=0
.csparam tight={accuracy_tight}

.control
set num_threads=1
option klu
let tstop = t_first - 10e-9 + 2.15e-6
if tight = 1
  option reltol=1e-4
  tran 0.05n $&tstop 0 0.5n
else
  tran 0.1n $&tstop 0 1n
end
let vdd_logic = v(vddd)[0]
let vh = vdd_logic / 2
let period = 28.5714e-9

* A failed measure keeps its old value, so each one starts from an impossible value
* and any row that keeps it, or reads a logic level between the rails, voids the run.
let run_ok = 1

* codes, read 5 ns after VALID rises
let code = 0 * vector(3)
let r = 0
while r < 3
  let tread = t_first + (r * 25 + 23.5) * period + 5e-9
  let valid_at = -1
  meas tran valid_at find v(valid) at=$&tread
  if valid_at < 0.8 * vdd_logic
    echo "channel35: row $&r gave no VALID"
    let run_ok = 0
  end
  let value = 0
  let bit_index = 0
  while bit_index < 10
    let level = -1
    meas tran level find v(dcds$&bit_index) at=$&tread
    if abs(level) > 0.2 * vdd_logic
      if abs(level - vdd_logic) > 0.2 * vdd_logic
        echo "channel35: row $&r, DCDS bit $&bit_index at $&level V is no logic level"
        let run_ok = 0
      end
    end
    let value = value + (level gt vh) * 2^bit_index
    let bit_index = bit_index + 1
  end
  let code[r] = value
  echo "row $&r: code $&value"
  let r = r + 1
end

* row time, ROW_START pin to VALID, rows 1 and 2
let t_cds = 0
let k = 1
while k < 3
  let next = k + 1
  let t_start = -1
  let t_valid = -1
  meas tran t_start when v(row_start)=$&vh rise=$&k
  meas tran t_valid when v(valid)=$&vh rise=$&next
  if t_start < 0 or t_valid < 0
    echo "channel35: no ROW_START or VALID edge for row $&k"
    let run_ok = 0
  end
  let this_t = t_valid - t_start
  if this_t > t_cds
    let t_cds = this_t
  end
  let k = k + 1
end
let t_cds_us = t_cds * 1e6
let forced = code[1]

* the first row after reset, and the transfer error of the two rows in range
let lsb = 0.78125e-3
let first_error = code[0] - (0.4 / lsb - 0.5)
let full_error = code[2] - (0.75 / lsb - 0.5)
let cds_error = abs(first_error)
if abs(full_error) > cds_error
  let cds_error = abs(full_error)
end

if run_ok = 1
  echo "t_cds_us = $&t_cds_us"
  echo "below_vth_code = $&forced"
  echo "first_row_error_lsb = $&first_error"
  echo "cds_error_lsb = $&cds_error"
else
  echo "channel35: the run is void, so no figure is printed"
end

* run time for the CPU table in doc/runs
rusage totalcputime
.endc
.end
