sampler injection and on-resistance with the array on TOP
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

* pixel column, 1 kohm behind the 1 pF line
vpix pix 0 pwl(0 {vrst0} 120n {vrst0} 122n {vsig0}
+ 300n {vsig0} 302n {vrst1} 420n {vrst1} 422n {vsig1}
+ 600n {vsig1} 602n {vrst2} 720n {vrst2} 722n {vsig2})
rpix pix vin 1k
ccol vin 0 1p

* sample windows, reset then signal for each pair
vsample sample_src 0 pwl(0 {vdd} 100n {vdd} 100.1n 0
+ 150n 0 150.1n {vdd} 250n {vdd} 250.1n 0
+ 300n 0 300.1n {vdd} 400n {vdd} 400.1n 0
+ 450n 0 450.1n {vdd} 550n {vdd} 550.1n 0
+ 600n 0 600.1n {vdd} 700n {vdd} 700.1n 0
+ 750n 0 750.1n {vdd} 850n {vdd} 850.1n 0)
rsample sample_src sample 100

xsampler vin vcm top topl sample vdda 0 sampler
xdac top topl vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm t3 t2 t1 t0 0 cdac
* trim code 8
xtrim vdda 0 0 0 t3 t2 t1 t0 sample vcm vdda 0 trimsw
* preamplifier input
cpre top 0 9f

* on-resistance copy, 1 uA drawn through the closed gate
vron ronin 0 0.9
xron ronin vcm ronout ronl vdda vdda 0 sampler
iron ronout 0 1u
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

.save v(top) v(topl) v(vin) v(sample) v(ronin) v(ronout) i(vctop0) i(vctop1) i(vctop2)
.tran 50p 870n

.control
set num_threads=1

* held errors, 10 ns after each opening
run
meas tran top_r0 find v(top) at=110n
meas tran top_s0 find v(top) at=260n
meas tran top_r1 find v(top) at=410n
meas tran top_s1 find v(top) at=560n
meas tran top_r2 find v(top) at=710n
meas tran top_s2 find v(top) at=860n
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

* on-resistance over the input range
dc vron 0.3 1.4 0.01
let ron = (v(ronin) - v(ronout))/1u
let ron_kohm_max = vecmax(ron)/1000

echo "ron_kohm_max = $&ron_kohm_max"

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
.endc
.end
