trim bank far plates while TOPL swings low
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/cdac.sp
.include spice/trimsw.sp
.param vdd=1.8
.param alpha=0.975
.param vcm=0.9
.param vrefp={vcm+0.4/alpha}
.param vrefn={vcm-0.4/alpha}

vdda vdda 0 {vdd}
vcm vcmsrc 0 {vcm}
rcm vcmsrc vcm 10
vrp vrp 0 {vrefp}
vrn vrn 0 {vrefn}

* sample 0-80 ns, then the lsb plates fall from VREFP to VCM and on to VREFN and return
vsample sample_in 0 pwl(0 {vdd} 80n {vdd} 80.5n 0)
rsample sample_in sample 100
vlsb lsb_in 0 pwl(0 {vrefp} 100n {vrefp} 101n {vcm} 200n {vcm} 201n {vrefn} 300n {vrefn} 301n {vcm} 400n {vcm} 401n {vrefp})
rlsb lsb_in lsb 50

* holding switches on TOP and TOPL
xht top sample vcm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhl topl sample vcm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdac top topl vcm vcm vcm vcm vcm lsb lsb lsb lsb lsb vcm t3 t2 t1 t0 0 cdac
xtrim 0 0 0 0 t3 t2 t1 t0 sample vcm vdda 0 trimsw

.ic v(t3)=0 v(t2)=0 v(t1)=0 v(t0)=0
.save v(topl) v(top) v(t3) v(t2) v(t1) v(t0)
.tran 0.1n 500n

.control
set num_threads=1
run
meas tran topl_held find v(topl) at=95n
meas tran topl_low find v(topl) at=295n
meas tran topl_back find v(topl) at=495n
meas tran top_held find v(top) at=95n
meas tran top_back find v(top) at=495n
meas tran t3_min min v(t3) from=80n to=500n
meas tran t3_max max v(t3) from=80n to=500n
let topl_swing_mv = 1000*(topl_low - topl_held)
let topl_closure_mv = 1000*(topl_back - topl_held)
let top_closure_lsb = (top_back - top_held)/0.00078125
echo "topl_swing_mv = $&topl_swing_mv"
echo "topl_closure_mv = $&topl_closure_mv"
* the closure means something only if TOPL really swung down
if topl_swing_mv < -500
  echo "top_closure_lsb = $&top_closure_lsb"
else
  echo "trimsw: TOPL swung only $&topl_swing_mv mV, so no top_closure_lsb"
end
echo "far_plate_min_v = $&t3_min"
echo "far_plate_max_v = $&t3_max"

* run time for the CPU table in doc/runs
rusage totalcputime
.endc
.end
