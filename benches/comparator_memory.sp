comparator memory, small inputs right after a large decision of either sign
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/bias.sp
.include spice/preamp.sp
.include spice/latch.sp
.include spice/cdac.sp
.include spice/daylight_sar.sp
.param vdd=1.8
.param vth=1.06
.param vcm=0.9

vdda vdda 0 {vdd}
vcm vcm 0 {vcm}
vth inn 0 {vth}
ib vdda ibias 5u

* Each pair of cycles is a 10 mV decision followed by a small one of the other sign,
* 3.2, 1.6, 0.8 and 0.4 mV, both ways round. TOP steps 0.5 ns after each falling edge,
* as a plate does, through 1 kohm into the array.
vtop topsrc 0 pwl(0 {vth+10m} 40.5n {vth+10m} 41.5n {vth-3.2m}
+ 80.5n {vth-3.2m} 81.5n {vth-10m} 120.5n {vth-10m} 121.5n {vth+3.2m}
+ 160.5n {vth+3.2m} 161.5n {vth+10m} 200.5n {vth+10m} 201.5n {vth-1.6m}
+ 240.5n {vth-1.6m} 241.5n {vth-10m} 280.5n {vth-10m} 281.5n {vth+1.6m}
+ 320.5n {vth+1.6m} 321.5n {vth+10m} 360.5n {vth+10m} 361.5n {vth-0.8m}
+ 400.5n {vth-0.8m} 401.5n {vth-10m} 440.5n {vth-10m} 441.5n {vth+0.8m}
+ 480.5n {vth+0.8m} 481.5n {vth+10m} 520.5n {vth+10m} 521.5n {vth-0.4m}
+ 560.5n {vth-0.4m} 561.5n {vth-10m} 600.5n {vth-10m} 601.5n {vth+0.4m})
rtop topsrc top 1k
xdac top topl vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 0 0 0 0 cdac
rtopl topl vcm 10meg

* clock rising at 20 ns and every 40 ns, buffered as in the analog top
vclkin clkin 0 pulse(0 {vdd} 19.9n 0.2n 0.2n 19.8n 40n)
xclkbuf clkin clk_a vdda 0 bufweak
xlclk clk_a vdda latch_clkb vdda 0 nand2
xlclkinv latch_clkb latch_clk vdda 0 invstrong

* the analog top's equaliser pulse after every falling edge
xdly1 clk_a clkd1 vdda 0 invslow
xdly2 clkd1 clkd2 vdda 0 invslow
xdly3 clkd2 clkd3 vdda 0 invslow
xpulse clk_a clkd3 eq_pulse vdda 0 nor2
xeqor eq_pulse 0 eqb vdda 0 nor2
xeqinv eqb eq vdda 0 invweak

xbias ibias vbn vbc vdda 0 bias
xpre top inn outp outn eq vbn vbc vdda 0 preamp
xlat outp outn latch_clk q qb vdda 0 latch
cq q 0 5f

.save v(vdda) v(top) v(q) v(eq) v(outp) v(outn) v(clk_a)
.tran 20p 640n

.control
set num_threads=1
run
meas tran vsup find v(vdda) at=1n
let half = vsup/2

* decision k is read 38 ns after its input was applied, and must be 1 for a positive input
let level_mv = vector(4)
let level_mv[0] = 3.2
let level_mv[1] = 1.6
let level_mv[2] = 0.8
let level_mv[3] = 0.4
let want = vector(4)
let want[0] = 1
let want[1] = 0
let want[2] = 0
let want[3] = 1
let smallest_uv = 1e4
let still_right = 1
let eq_seen = 0
let j = 0
while j < 4
  let wrong = 0
  let k = 0
  while k < 4
    let tread = (4*j + k)*40e-9 + 38e-9
    let qlevel = -1
    meas tran qlevel find v(q) at=$&tread
    if qlevel < 0
      let wrong = wrong + 10
    end
    let decided = qlevel gt half
    if decided ne want[k]
      let wrong = wrong + 1
    end
    let k = k + 1
  end
  let this_mv = level_mv[j]
  echo "memory: $&this_mv mV after 10 mV of either sign, $&wrong wrong of 4"
  if wrong = 0 and still_right = 1
    let smallest_uv = 1000*this_mv
  else
    let still_right = 0
  end
  let j = j + 1
end

* the equaliser must have pulsed, or the run says nothing of memory
meas tran eq_high max v(eq) from=40n to=600n
if eq_high gt half
  echo "cmp_memory_min_uv = $&smallest_uv"
else
  echo "comparator_memory: no equaliser pulse, so no cmp_memory_min_uv"
end
.endc
.end
