comparator memory, small inputs right after a decision of 10 mV or 350 mV of either sign
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/bias.sp
.include spice/preamp.sp
.include spice/latch.sp
.include spice/cdac.sp
.include spice/daylight_sar.sp
.param vdd=1.8 vddd=1.8
.param vth=1.06
.param vcm=0.9

vdda vdda 0 {vdd}
vcm vcm 0 {vcm}
vth inn 0 {vth}
ib vdda ibias 5u

* Each pair of cycles is a decision of 10 mV, then of 350 mV as at a SAR's first bits,
* followed by a small one of the other sign, halving from 3.2 mV after 10 mV and from
* 1.6 mV after 350 mV down to 0.05 mV, both ways round. TOP steps as a plate does, after the
* routed logic's clock-to-output delay at the corner and 0.5 ns of the switch driver,
* through 1 kohm into the array, whose settling after 350 mV is part of what the small
* decision sees.
.include spice/logic_delay.sp
.param td={(vddd < 1.75 ? logic_delay_ss : (vddd < 1.85 ? logic_delay_tt : logic_delay_ff)) + 0.5e-9}
vtop topsrc 0 pwl(0 {vth+10m}
+ {40e-9+td} {vth+10m} {40e-9+td+0.3e-9} {vth-3.2m} {80e-9+td} {vth-3.2m} {80e-9+td+0.3e-9} {vth-10m}
+ {120e-9+td} {vth-10m} {120e-9+td+0.3e-9} {vth+3.2m} {160e-9+td} {vth+3.2m} {160e-9+td+0.3e-9} {vth+10m}
+ {200e-9+td} {vth+10m} {200e-9+td+0.3e-9} {vth-1.6m} {240e-9+td} {vth-1.6m} {240e-9+td+0.3e-9} {vth-10m}
+ {280e-9+td} {vth-10m} {280e-9+td+0.3e-9} {vth+1.6m} {320e-9+td} {vth+1.6m} {320e-9+td+0.3e-9} {vth+10m}
+ {360e-9+td} {vth+10m} {360e-9+td+0.3e-9} {vth-0.8m} {400e-9+td} {vth-0.8m} {400e-9+td+0.3e-9} {vth-10m}
+ {440e-9+td} {vth-10m} {440e-9+td+0.3e-9} {vth+0.8m} {480e-9+td} {vth+0.8m} {480e-9+td+0.3e-9} {vth+10m}
+ {520e-9+td} {vth+10m} {520e-9+td+0.3e-9} {vth-0.4m} {560e-9+td} {vth-0.4m} {560e-9+td+0.3e-9} {vth-10m}
+ {600e-9+td} {vth-10m} {600e-9+td+0.3e-9} {vth+0.4m} {640e-9+td} {vth+0.4m} {640e-9+td+0.3e-9} {vth+10m}
+ {680e-9+td} {vth+10m} {680e-9+td+0.3e-9} {vth-0.2m} {720e-9+td} {vth-0.2m} {720e-9+td+0.3e-9} {vth-10m}
+ {760e-9+td} {vth-10m} {760e-9+td+0.3e-9} {vth+0.2m} {800e-9+td} {vth+0.2m} {800e-9+td+0.3e-9} {vth+10m}
+ {840e-9+td} {vth+10m} {840e-9+td+0.3e-9} {vth-0.1m} {880e-9+td} {vth-0.1m} {880e-9+td+0.3e-9} {vth-10m}
+ {920e-9+td} {vth-10m} {920e-9+td+0.3e-9} {vth+0.1m} {960e-9+td} {vth+0.1m} {960e-9+td+0.3e-9} {vth+10m}
+ {1000e-9+td} {vth+10m} {1000e-9+td+0.3e-9} {vth-0.05m} {1040e-9+td} {vth-0.05m} {1040e-9+td+0.3e-9} {vth-10m}
+ {1080e-9+td} {vth-10m} {1080e-9+td+0.3e-9} {vth+0.05m} {1120e-9+td} {vth+0.05m} {1120e-9+td+0.3e-9} {vth+350m}
+ {1160e-9+td} {vth+350m} {1160e-9+td+0.3e-9} {vth-1.6m} {1200e-9+td} {vth-1.6m} {1200e-9+td+0.3e-9} {vth-350m}
+ {1240e-9+td} {vth-350m} {1240e-9+td+0.3e-9} {vth+1.6m} {1280e-9+td} {vth+1.6m} {1280e-9+td+0.3e-9} {vth+350m}
+ {1320e-9+td} {vth+350m} {1320e-9+td+0.3e-9} {vth-0.8m} {1360e-9+td} {vth-0.8m} {1360e-9+td+0.3e-9} {vth-350m}
+ {1400e-9+td} {vth-350m} {1400e-9+td+0.3e-9} {vth+0.8m} {1440e-9+td} {vth+0.8m} {1440e-9+td+0.3e-9} {vth+350m}
+ {1480e-9+td} {vth+350m} {1480e-9+td+0.3e-9} {vth-0.4m} {1520e-9+td} {vth-0.4m} {1520e-9+td+0.3e-9} {vth-350m}
+ {1560e-9+td} {vth-350m} {1560e-9+td+0.3e-9} {vth+0.4m} {1600e-9+td} {vth+0.4m} {1600e-9+td+0.3e-9} {vth+350m}
+ {1640e-9+td} {vth+350m} {1640e-9+td+0.3e-9} {vth-0.2m} {1680e-9+td} {vth-0.2m} {1680e-9+td+0.3e-9} {vth-350m}
+ {1720e-9+td} {vth-350m} {1720e-9+td+0.3e-9} {vth+0.2m} {1760e-9+td} {vth+0.2m} {1760e-9+td+0.3e-9} {vth+350m}
+ {1800e-9+td} {vth+350m} {1800e-9+td+0.3e-9} {vth-0.1m} {1840e-9+td} {vth-0.1m} {1840e-9+td+0.3e-9} {vth-350m}
+ {1880e-9+td} {vth-350m} {1880e-9+td+0.3e-9} {vth+0.1m} {1920e-9+td} {vth+0.1m} {1920e-9+td+0.3e-9} {vth+350m}
+ {1960e-9+td} {vth+350m} {1960e-9+td+0.3e-9} {vth-0.05m} {2000e-9+td} {vth-0.05m} {2000e-9+td+0.3e-9} {vth-350m}
+ {2040e-9+td} {vth-350m} {2040e-9+td+0.3e-9} {vth+0.05m})
rtop topsrc top 1k
xdac top topl vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 0 0 0 0 cdac
rtopl topl vcm 10meg

* clock rising at 20 ns and every 40 ns, buffered as in the analog top
vclkin clkin 0 pulse(0 {vdd} 19.9n 0.2n 0.2n 19.8n 40n)
xclkbuf clkin clk_a vdda 0 bufweak
xlclk clk_a vdda latch_clkb vdda 0 nand2
xlclkinv latch_clkb latch_clk vdda 0 invstrong

* the analog top's equaliser drive
xeqdrive clk_a 0 done eq vdda 0 eqdrive

xbias ibias vbn vbc vdda 0 bias
xpre top inn outp outn eq vbn vbc vdda 0 preamp
xlat outp outn latch_clk q qb done vdda 0 latch
cq q 0 5f

.save v(vdda) v(top) v(q) v(eq) v(outp) v(outn) v(clk_a)
* At the default truncation tolerance the latch took 35 ps steps through its
* regeneration and decided 0 with 6 mV at its inputs at ff_hot; a tolerance of 1 gave
* the decisions of a run with reltol 1e-4.
.option trtol=1
.tran 20p 2080n

.control
set num_threads=1
run
meas tran vsup find v(vdda) at=1n
let half = vsup/2

* decision k of block j is read 38 ns after its input was applied, and must be 1 for a
* positive input; blocks 0 to 6 follow 10 mV and blocks 7 to 12 follow 350 mV
let level_mv = vector(13)
let level_mv[0] = 3.2
let m = 1
while m < 7
  let level_mv[m] = level_mv[m - 1] / 2
  let m = m + 1
end
let level_mv[7] = 1.6
let m = 8
while m < 13
  let level_mv[m] = level_mv[m - 1] / 2
  let m = m + 1
end
let want = vector(4)
let want[0] = 1
let want[1] = 0
let want[2] = 0
let want[3] = 1
let smallest_uv = 1e4
let recovery_uv = 1e4
let still_right = 1
let j = 0
while j < 13
  if j = 7
    let still_right = 1
  end
  let wrong = 0
  let k = 0
  while k < 4
    let tread = (4*j + k)*40e-9 + 38e-9
    let qlevel = -1
    * a level below -0.5 V is the unchanged marker of a failed measure
    meas tran qlevel find v(q) at=$&tread
    if qlevel < -0.5
      let wrong = wrong + 10
    end
    let decided = qlevel gt half
    if decided ne want[k]
      let wrong = wrong + 1
    end
    let k = k + 1
  end
  let this_mv = level_mv[j]
  if j < 7
    echo "memory: $&this_mv mV after 10 mV of either sign, $&wrong wrong of 4"
    if wrong = 0 and still_right = 1
      let smallest_uv = 1000*this_mv
    else
      let still_right = 0
    end
  else
    echo "recovery: $&this_mv mV after 350 mV of either sign, $&wrong wrong of 4"
    if wrong = 0 and still_right = 1
      let recovery_uv = 1000*this_mv
    else
      let still_right = 0
    end
  end
  let j = j + 1
end

* the equaliser must have pulsed, or the run says nothing of memory
meas tran eq_high max v(eq) from=40n to=2060n
if eq_high gt half
  echo "cmp_memory_min_uv = $&smallest_uv"
  echo "cmp_recovery_min_uv = $&recovery_uv"
else
  echo "comparator_memory: no equaliser pulse, so no cmp_memory_min_uv and no cmp_recovery_min_uv"
end

* run time for the CPU table in doc/runs
rusage totalcputime
.endc
.end
