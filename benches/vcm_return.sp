return of the reversed plates to vcm, settling of the floating top plate
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/cdac.sp
.include spice/refsw.sp
.include spice/trimsw.sp
.param vdd=1.8
.param alpha=0.9713
.param vcm=0.9
.param vth=1.06
.param vrefp={vcm+0.4/alpha}
.param vrefn={vcm-0.4/alpha}

* first-conversion code whose reversed pattern returns to vcm
.param code=1023
.param d8={floor(code/256)-2*floor(code/512)}
.param d7={floor(code/128)-2*floor(code/256)}
.param d6={floor(code/64)-2*floor(code/128)}
.param d5={floor(code/32)-2*floor(code/64)}
.param d4={floor(code/16)-2*floor(code/32)}
.param d3={floor(code/8)-2*floor(code/16)}
.param d2={floor(code/4)-2*floor(code/8)}
.param d1={floor(code/2)-2*floor(code/4)}
.param d0={code-2*floor(code/2)}
* the half unit's decision, reversed with the others
.param dh=1

* supplies and references
vdda vdda 0 {vdd}
vrp vrp_src 0 {vrefp}
rrp vrp_src vrefp 10
vcms vcm_src 0 {vcm}
rcm vcm_src vcm 10
vrn vrn_src 0 {vrefn}
rrn vrn_src vrefn 10
vths vth_src 0 {vth}
rth vth_src vth 10

* precharge until 20 ns, return at 30 ns
vpre pre_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rpre pre_src pre 100
vpreb preb_src 0 pwl(0 0 20n 0 20.1n {vdd})
rpreb preb_src preb 100
xptn top pre vth 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptp top preb vth vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpln topl pre vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplp topl preb vcm vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reversed pattern, the msb plate stays at vrefn
.param tret=30n
vup9 up9_src 0 0
vdn9 dn9_src 0 pwl(0 {vdd} {tret} {vdd} {tret+0.1n} 0)
vup8 up8_src 0 pwl(0 {d8*vdd} {tret} {d8*vdd} {tret+0.1n} 0)
vdn8 dn8_src 0 pwl(0 {(1-d8)*vdd} {tret} {(1-d8)*vdd} {tret+0.1n} 0)
vup7 up7_src 0 pwl(0 {d7*vdd} {tret} {d7*vdd} {tret+0.1n} 0)
vdn7 dn7_src 0 pwl(0 {(1-d7)*vdd} {tret} {(1-d7)*vdd} {tret+0.1n} 0)
vup6 up6_src 0 pwl(0 {d6*vdd} {tret} {d6*vdd} {tret+0.1n} 0)
vdn6 dn6_src 0 pwl(0 {(1-d6)*vdd} {tret} {(1-d6)*vdd} {tret+0.1n} 0)
vup5 up5_src 0 pwl(0 {d5*vdd} {tret} {d5*vdd} {tret+0.1n} 0)
vdn5 dn5_src 0 pwl(0 {(1-d5)*vdd} {tret} {(1-d5)*vdd} {tret+0.1n} 0)
vup4 up4_src 0 pwl(0 {d4*vdd} {tret} {d4*vdd} {tret+0.1n} 0)
vdn4 dn4_src 0 pwl(0 {(1-d4)*vdd} {tret} {(1-d4)*vdd} {tret+0.1n} 0)
vup3 up3_src 0 pwl(0 {d3*vdd} {tret} {d3*vdd} {tret+0.1n} 0)
vdn3 dn3_src 0 pwl(0 {(1-d3)*vdd} {tret} {(1-d3)*vdd} {tret+0.1n} 0)
vup2 up2_src 0 pwl(0 {d2*vdd} {tret} {d2*vdd} {tret+0.1n} 0)
vdn2 dn2_src 0 pwl(0 {(1-d2)*vdd} {tret} {(1-d2)*vdd} {tret+0.1n} 0)
vup1 up1_src 0 pwl(0 {d1*vdd} {tret} {d1*vdd} {tret+0.1n} 0)
vdn1 dn1_src 0 pwl(0 {(1-d1)*vdd} {tret} {(1-d1)*vdd} {tret+0.1n} 0)
vup0 up0_src 0 pwl(0 {d0*vdd} {tret} {d0*vdd} {tret+0.1n} 0)
vdn0 dn0_src 0 pwl(0 {(1-d0)*vdd} {tret} {(1-d0)*vdd} {tret+0.1n} 0)
vuph uph_src 0 pwl(0 {dh*vdd} {tret} {dh*vdd} {tret+0.1n} 0)
vdnh dnh_src 0 pwl(0 {(1-dh)*vdd} {tret} {(1-dh)*vdd} {tret+0.1n} 0)
rup9 up9_src up9 100
rdn9 dn9_src dn9 100
rup8 up8_src up8 100
rdn8 dn8_src dn8 100
rup7 up7_src up7 100
rdn7 dn7_src dn7 100
rup6 up6_src up6 100
rdn6 dn6_src dn6 100
rup5 up5_src up5 100
rdn5 dn5_src dn5 100
rup4 up4_src up4 100
rdn4 dn4_src dn4 100
rup3 up3_src up3 100
rdn3 dn3_src dn3 100
rup2 up2_src up2 100
rdn2 dn2_src dn2 100
rup1 up1_src up1 100
rdn1 dn1_src dn1 100
rup0 up0_src up0 100
rdn0 dn0_src dn0 100
ruph uph_src uph 100
rdnh dnh_src dnh 100

* array at trim code 8, switches as in the analog top
vtrim3 trim3 0 {vdd}
xdac top topl b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bh t3 t2 t1 t0 0 cdac
xtrim trim3 0 0 0 t3 t2 t1 t0 pre vcm vdda 0 trimsw
xsw9 up9 dn9 b9 vrefp vcm vrefn vdda 0 refsw
xsw8 up8 dn8 b8 vrefp vcm vrefn vdda 0 refsw_mid
xsw7 up7 dn7 b7 vrefp vcm vrefn vdda 0 refsw_mid
xsw6 up6 dn6 b6 vrefp vcm vrefn vdda 0 refsw_small
xsw5 up5 dn5 b5 vrefp vcm vrefn vdda 0 refsw_small
xsw4 up4 dn4 b4 vrefp vcm vrefn vdda 0 refsw
xsw3 up3 dn3 b3 vrefp vcm vrefn vdda 0 refsw_mid
xsw2 up2 dn2 b2 vrefp vcm vrefn vdda 0 refsw_mid
xsw1 up1 dn1 b1 vrefp vcm vrefn vdda 0 refsw_small
xsw0 up0 dn0 b0 vrefp vcm vrefn vdda 0 refsw_small
xswh uph dnh bh vrefp vcm vrefn vdda 0 refsw_small

* preamplifier input
cpre top 0 10f

.save v(top)
.tran 20p 100n

.control
set num_threads=1
let worst = 0
let settled = 1

* mid-scale, and codes whose plates move apart on the return
foreach c 512 767 992 1023
  alterparam code = $c
  reset
  run

  * TOP must have stopped moving well before the end
  let late = time gt 80n
  let top_end = v(top)[length(time)-1]
  let drift_mv = 1000*(vecmax(late*v(top) - (1 - late)*10) - vecmin(late*v(top) + (1 - late)*10))
  let step_mv = 1000*(top_end - v(top)[0])
  if drift_mv > 0.05
    let const.settled = 0
    echo "code $c: TOP still moves by $&drift_mv mV late in the run"
  end

  let window = time gt 30.05n
  let outside = window*(abs(v(top) - top_end) gt 0.2m)
  let return_ns = 1e9*(vecmax(outside*time) - 30.05n)
  echo "code $c: TOP steps by $&step_mv mV, return_ns = $&return_ns"
  if return_ns > const.worst
    let const.worst = return_ns
  end
end

let vcm_return_ns = const.worst
if const.settled = 1
  echo "vcm_return_ns = $&vcm_return_ns"
else
  echo "vcm_return: TOP did not settle within the run, so no vcm_return_ns"
end

* run time for the CPU table in doc/runs
rusage totalcputime
.endc
.end
