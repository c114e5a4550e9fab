sampler injection, on-resistance and boosted-gate voltages with the array on TOP
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/sampler.sp
.include spice/cdac.sp
.include spice/trimsw.sp
.param vdd=1.8
.param vcm=0.9

.param vrst0=1.1 vsig0=0.3
.param vrst1=1.4 vsig1=0.6
.param vrst2=1.25 vsig2=1.15

vdda vdda 0 {vdd}
vcm vcm 0 {vcm}

* pixel column: follower output resistance behind the 1 pF line
* Rows start at 100, 1100 and 2100 ns. The transfer step comes during conversion 1 and the
* next reset level during conversion 2, as from the pixel.
vpix pix 0 pwl(0 {vrst0} 300n {vrst0} 302n {vsig0}
+ 800n {vsig0} 802n {vrst1} 1300n {vrst1} 1302n {vsig1}
+ 1800n {vsig1} 1802n {vrst2} 2300n {vrst2} 2302n {vsig2})
rpix pix vin 2.5k
ccol vin 0 1p

* row schedule: VRST window from c23 to c0, VSIG window from c10 to c12, both 80 ns
vsample sample_src 0 pwl(0 0 40n 0 40.1n {vdd} 120n {vdd} 120.1n 0
+ 520n 0 520.1n {vdd} 600n {vdd} 600.1n 0
+ 1040n 0 1040.1n {vdd} 1120n {vdd} 1120.1n 0
+ 1520n 0 1520.1n {vdd} 1600n {vdd} 1600.1n 0
+ 2040n 0 2040.1n {vdd} 2120n {vdd} 2120.1n 0
+ 2520n 0 2520.1n {vdd} 2600n {vdd} 2600.1n 0)
rsample sample_src sample 100

xsampler vin vcm top topl sample vdda 0 sampler
xdac top topl vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm t3 t2 t1 t0 0 cdac
* trim code 8
xtrim vdda 0 0 0 t3 t2 t1 t0 sample vcm vdda 0 trimsw
* preamplifier input
cpre top 0 9f

* on-resistance copy: closed at 100 ns after its precharge, then 1 uA drawn while the
* input ramps slowly from 0.3 to 1.4 V
* The boosted gate holds no charge in a dc analysis, so the sweep is a slow transient.
vron ronin 0 pwl(0 0.3 250n 0.3 2600n 1.4)
vsron sron_src 0 pwl(0 0 100n 0 100.1n {vdd})
rsron sron_src sron 100
xron ronin vcm ronout ronl sron vdda 0 sampler
iron ronout 0 pwl(0 0 150n 0 151n 1u)
cronl ronl 0 1p

* off-state load copies, TOP side driven at three levels
vctop0 ctop0 0 dc 0.3 ac 1
xcap0 vcm vcm ctop0 capl0 0 vdda 0 sampler
vctop1 ctop1 0 dc 0.9 ac 1
xcap1 vcm vcm ctop1 capl1 0 vdda 0 sampler
vctop2 ctop2 0 dc 1.4 ac 1
xcap2 vcm vcm ctop2 capl2 0 vdda 0 sampler
ccapl0 capl0 0 1p
ccapl1 capl1 0 1p
ccapl2 capl2 0 1p

.save v(top) v(topl) v(vin) v(sample) v(vdda) v(ronin) v(ronout) i(vctop0) i(vctop1) i(vctop2)
.save v(xsampler.boost) v(xsampler.capt) v(xsampler.capb) v(xsampler.pgate) v(xsampler.mid)
.tran 50p 2620n

.control
set num_threads=1

* held errors, 10 ns after each opening
run
meas tran top_r0 find v(top) at=130n
meas tran top_s0 find v(top) at=610n
meas tran top_r1 find v(top) at=1130n
meas tran top_s1 find v(top) at=1610n
meas tran top_r2 find v(top) at=2130n
meas tran top_s2 find v(top) at=2610n
let x = vector(3)
let y = vector(3)
let x[0] = 1.1 - 0.3
let x[1] = 1.4 - 0.6
let x[2] = 1.25 - 1.15
let y[0] = (top_r0 - 1.1) - (top_s0 - 0.3)
let y[1] = (top_r1 - 1.4) - (top_s1 - 0.6)
let y[2] = (top_r2 - 1.25) - (top_s2 - 1.15)
let gain = 100*y/x
let inj_gain_pct = vecmax(abs(gain))

* least-squares line through the differences
let xm = mean(x)
let ym = mean(y)
let slope = mean((x - xm)*(y - ym))/mean((x - xm)*(x - xm))
let residual = y - ym - slope*(x - xm)
let inj_nonlin_lsb = vecmax(abs(residual))/0.78125e-3

echo "inj_gain_pct = $&inj_gain_pct"
echo "inj_nonlin_lsb = $&inj_nonlin_lsb"

* on-resistance over the ramp, from 0.3 V on
let window = time ge 250n
let ron = window*(v(ronin) - v(ronout))/1u
let ron_kohm_max = vecmax(ron)/1000
echo "ron_kohm_max = $&ron_kohm_max"

* worst voltage across any terminal pair or well of the devices on boost and capt
let boost = v(xsampler.boost)
let capt = v(xsampler.capt)
let capb = v(xsampler.capb)
let pgate = v(xsampler.pgate)
let mid = v(xsampler.mid)
let pairs = vector(17)
let pairs[0] = vecmax(abs(capt - boost))
let pairs[1] = vecmax(abs(capt - v(vdda)))
let pairs[2] = vecmax(abs(boost - v(vdda)))
let pairs[3] = vecmax(abs(boost - pgate))
let pairs[4] = vecmax(abs(capt - pgate))
let pairs[5] = vecmax(abs(boost - capb))
let pairs[6] = vecmax(abs(capb - v(vin)))
let pairs[7] = vecmax(abs(boost - v(vin)))
let pairs[8] = vecmax(abs(pgate - capb))
let pairs[9] = vecmax(abs(boost - mid))
let pairs[10] = vecmax(abs(v(vdda) - mid))
let pairs[11] = vecmax(abs(v(vdda) - capb))
let pairs[12] = vecmax(abs(mid - capb))
let pairs[13] = vecmax(abs(boost - v(top)))
let pairs[14] = vecmax(abs(v(top) - v(vin)))
let pairs[15] = vecmax(abs(v(top) - capb))
let pairs[16] = vecmax(abs(capt - capb))
print pairs
let boost_vmax_v = vecmax(pairs)
let boost_peak_v = vecmax(boost)
echo "boost_vmax_v = $&boost_vmax_v"
echo "boost_peak_v = $&boost_peak_v"

* TOP load of the open gates, worst of three levels
ac lin 1 10meg 10meg
let c = vector(3)
let c[0] = abs(imag(i(vctop0)))
let c[1] = abs(imag(i(vctop1)))
let c[2] = abs(imag(i(vctop2)))
let ctop_ff = vecmax(c)/(2*pi*1e7)*1e15
echo "ctop_ff = $&ctop_ff"

* leakage of the open gates into TOP
op
let leak = vector(3)
let leak[0] = abs(i(vctop0))
let leak[1] = abs(i(vctop1))
let leak[2] = abs(i(vctop2))
let leak_top_na = vecmax(leak)*1e9
echo "leak_top_na = $&leak_top_na"

* run time for the CPU table in doc/runs
rusage totalcputime
.endc
.end
