daylight-sar preamplifier input switch against the sampler's opening and closing
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/sampler.sp
.include spice/topswitch.sp
.include spice/preamp.sp
.include spice/bias.sp
.include spice/daylight_sar.sp
.param vdd=1.8
.param vth=1.06

vdda vdda 0 {vdd}
vcm vcm 0 0.9
vths vth_src 0 {vth}
rth vth_src vth 100
ib vdda ibias 5u
xbias ibias vbn vbc vdda 0 bias

* column at VTH through the pixel's source impedance, TOP with the array's 1.2 pF
vin vin_src 0 {vth}
rin vin_src vin 2.5k
ctop top 0 1.2p
ctopl topl 0 0.6p

* SAMPLE from the logic through the top's buffer: closed 80 ns, open 400 ns
vsample sample_l 0 pulse(0 {vdd} 20n 0.1n 0.1n 80n 480n)
xbuf sample_l sample vdda 0 bufstrong
xsampler vin vcm top topl sample vdda 0 sampler
xswitch top pre vth sample vdda 0 topswitch
veq eq 0 {vdd}
xpre pre vth outp outn eq vbn vbc vdda 0 preamp

.control
set num_threads=1
tran 0.01n 1020n 0 0.05n

* A switch is taken as conducting once a gate is 0.3 V past the level at its channel,
* VTH here. Every measure starts at an impossible time, so a missing edge shows.
let on_n = 1.06 + 0.3
let on_p = 1.06 - 0.3
let half = v(vdda)[0] / 2

* opening at 580 ns: sampler and hold off, then join on
let boost_off = 1
let sampleb_off = 1
let hold_off = 1
let holdb_off = 1
let join_on = -1
let joinb_on = -1
meas tran boost_off when v(xsampler.boost)=$&on_n fall=1 td=560n
meas tran sampleb_off when v(xsampler.sampleb)=$&on_p rise=1 td=560n
meas tran hold_off when v(xswitch.hold)=$&on_n fall=1 td=560n
meas tran holdb_off when v(xswitch.holdb)=$&on_p rise=1 td=560n
meas tran join_on when v(xswitch.join)=$&on_n rise=1 td=560n
meas tran joinb_on when v(xswitch.joinb)=$&on_p fall=1 td=560n
let opened = boost_off
if sampleb_off > opened
  let opened = sampleb_off
end
if hold_off > opened
  let opened = hold_off
end
if holdb_off > opened
  let opened = holdb_off
end
let joined = join_on
if joinb_on < joined
  let joined = joinb_on
end
let gap_open_ns = 1e9 * (joined - opened)

* closing at 980 ns: join off, then hold on
let join_off = 1
let joinb_off = 1
let hold_on = -1
let holdb_on = -1
meas tran join_off when v(xswitch.join)=$&on_n fall=1 td=960n
meas tran joinb_off when v(xswitch.joinb)=$&on_p rise=1 td=960n
meas tran hold_on when v(xswitch.hold)=$&on_n rise=1 td=960n
meas tran holdb_on when v(xswitch.holdb)=$&on_p fall=1 td=960n
let left = join_off
if joinb_off > left
  let left = joinb_off
end
let held = hold_on
if holdb_on < held
  let held = holdb_on
end
let gap_close_ns = 1e9 * (held - left)

* the join's delay from SAMPLE, against the 20 ns before the next decision
let sample_fall = 1
meas tran sample_fall when v(sample)=$&half fall=1 td=560n
let topswitch_join_ns = 1e9 * (joined - sample_fall)

echo "topswitch: gap at the opening $&gap_open_ns ns, at the closing $&gap_close_ns ns"
let topswitch_bbm_ns = gap_open_ns
if gap_close_ns < topswitch_bbm_ns
  let topswitch_bbm_ns = gap_close_ns
end
echo "topswitch_bbm_ns = $&topswitch_bbm_ns"
echo "topswitch_join_ns = $&topswitch_join_ns"

* run time for the CPU table in doc/runs
rusage totalcputime
.endc
.end
