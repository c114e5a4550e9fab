reference switch settling and break-before-make, each size on its largest plate
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/refsw.sp
.param vdd=1.8
.param alpha=0.9713
.param vcm=0.9
.param vrefp={vcm+0.4/alpha}
.param vrefn={vcm-0.4/alpha}

* each switch has its own supply so that its driver energy can be read
vdda_large vdda_large 0 {vdd}
vdda_mid vdda_mid 0 {vdd}
vdda_small vdda_small 0 {vdd}
vcms vcm_src 0 {vcm}
rcm vcm_src vcm 10
vrp vrp_src 0 {vrefp}
rrp vrp_src vrefp 10
vrn vrn_src 0 {vrefn}
rrn vrn_src vrefn 10

* one move a 40 ns cycle, with reversals at 210 and 250 ns
vup up_src 0 pwl(0 0 10n 0 10.1n {vdd} 50n {vdd} 50.1n 0
+ 170n 0 170.1n {vdd} 210n {vdd} 210.1n 0 250n 0 250.1n {vdd} 290n {vdd} 290.1n 0)
vdn dn_src 0 pwl(0 0 90n 0 90.1n {vdd} 130n {vdd} 130.1n 0
+ 210n 0 210.1n {vdd} 250n {vdd} 250.1n 0)
rup up_src up 100
rdn dn_src dn 100

xlarge up dn b_large vrefp vcm vrefn vdda_large 0 refsw
xmid up dn b_mid vrefp vcm vrefn vdda_mid 0 refsw_mid
xsmall up dn b_small vrefp vcm vrefn vdda_small 0 refsw_small

* plates of the array's unit, with the wire of each bottom plate
.subckt plate1 B
xunit 0 B sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
.ends plate1
.subckt plate2 B
xa B plate1
xb B plate1
.ends plate2
.subckt plate8 B
xa B plate2
xb B plate2
xc B plate2
xd B plate2
.ends plate8
.subckt plate16 B
xa B plate8
xb B plate8
.ends plate16
xload_large b_large plate16
xload_mid b_mid plate8
xload_small b_small plate2
cwire_large b_large 0 5f
cwire_mid b_mid 0 5f
cwire_small b_small 0 5f

.save i(vdda_large) i(vdda_mid) i(vdda_small) v(vdda_large) v(b_large) v(b_mid) v(b_small)
+ v(vrefp) v(vcm) v(vrefn)
+ v(xlarge.pgate) v(xlarge.ngate) v(xlarge.mgate) v(xlarge.mgateb)
+ v(xmid.pgate) v(xmid.ngate) v(xmid.mgate) v(xmid.mgateb)
+ v(xsmall.pgate) v(xsmall.ngate) v(xsmall.mgate) v(xsmall.mgateb)
.tran 5p 330n

.control
set num_threads=1
run

* path states from the gates at half supply
let vsupply = v(vdda_large)[0]
let half = 0.5*vsupply
let pon_large = v(xlarge.pgate) lt half
let non_large = v(xlarge.ngate) gt half
let mon_large = (v(xlarge.mgate) gt half) or (v(xlarge.mgateb) lt half)
let pon_mid = v(xmid.pgate) lt half
let non_mid = v(xmid.ngate) gt half
let mon_mid = (v(xmid.mgate) gt half) or (v(xmid.mgateb) lt half)
let pon_small = v(xsmall.pgate) lt half
let non_small = v(xsmall.ngate) gt half
let mon_small = (v(xsmall.mgate) gt half) or (v(xsmall.mgateb) lt half)

* transition starts, targets and paths
let start = vector(8)
let start[0] = 10.05n
let start[1] = 50.05n
let start[2] = 90.05n
let start[3] = 130.05n
let start[4] = 170.05n
let start[5] = 210.05n
let start[6] = 250.05n
let start[7] = 290.05n
let toref = 0*vector(8)
let toref[0] = 1
let toref[2] = 1
let toref[4] = 1
let toref[5] = 1
let toref[6] = 1

let gap_ok = 1
let settle_worst = 0
let settle_ref_worst = 0
let settle_vcm_worst = 0
let gap_least = 1
foreach size large mid small
  let b = v(b_$size)
  let pon = pon_$size
  let non = non_$size
  let mon = mon_$size
  let settle = vector(8)
  let gap = vector(8)
  let k = 0
  repeat 8
    let t0 = start[k]
    let window = (time gt t0) and (time lt t0 + 39n)
    if k eq 0 or k eq 4 or k eq 6
      let target = v(vrefp)
    end
    if k eq 1 or k eq 3 or k eq 7
      let target = v(vcm)
    end
    if k eq 2 or k eq 5
      let target = v(vrefn)
    end
    if k eq 0 or k eq 4
      let old = mon
      let new = pon
    end
    if k eq 1 or k eq 7
      let old = pon
      let new = mon
    end
    if k eq 2
      let old = mon
      let new = non
    end
    if k eq 3
      let old = non
      let new = mon
    end
    if k eq 5
      let old = pon
      let new = non
    end
    if k eq 6
      let old = non
      let new = pon
    end
    let outside = window*(abs(b - target) gt 0.2m)
    let settle[k] = vecmax(outside*time) - t0
    let off = vecmax(window*old*time)
    let on = vecmin(time + (1 - window*new))
    let gap[k] = on - off
    * a path that was never on before the move, or never turns on, gives no gap
    if vecmax(window*old) < 1 or vecmax(window*new) < 1
      let gap_ok = 0
    end
    let k = k + 1
  end

  let settle_ns = settle*1e9
  let gap_ns = gap*1e9
  let settle_size_ns = vecmax(settle_ns)
  let settle_ref_ns = vecmax(settle_ns*toref)
  let settle_vcm_ns = vecmax(settle_ns*(1 - toref))
  let bbm_size_ns = vecmin(gap_ns)
  echo "$size settle by transition (ns): $&settle_ns"
  echo "$size gap by transition (ns): $&gap_ns"
  echo "refsw_settle_ns_$size = $&settle_size_ns"
  echo "refsw_settle_ref_ns_$size = $&settle_ref_ns"
  echo "refsw_settle_vcm_ns_$size = $&settle_vcm_ns"
  if settle_size_ns > settle_worst
    let settle_worst = settle_size_ns
  end
  if settle_ref_ns > settle_ref_worst
    let settle_ref_worst = settle_ref_ns
  end
  if settle_vcm_ns > settle_vcm_worst
    let settle_vcm_worst = settle_vcm_ns
  end
  if bbm_size_ns < gap_least
    let gap_least = bbm_size_ns
  end
  if gap_ok = 1
    echo "refsw_bbm_ns_$size = $&bbm_size_ns"
  end

  * driver energy over the eight moves
  let charge = -1*integ(i(vdda_$size))
  let energy_pj = 1e12*vsupply*charge[length(charge)-1]
  let energy_$size = energy_pj
  echo "refsw_vdda_pj_$size = $&energy_pj"
end

* the ten switches of the analog top: two large, four mid, four small
let refsw_vdda_pj = 2*energy_large + 4*energy_mid + 4*energy_small
let refsw_settle_ns = settle_worst
let refsw_settle_ref_ns = settle_ref_worst
let refsw_settle_vcm_ns = settle_vcm_worst
let refsw_bbm_ns = gap_least
echo "refsw_settle_ns = $&refsw_settle_ns"
echo "refsw_settle_ref_ns = $&refsw_settle_ref_ns"
echo "refsw_settle_vcm_ns = $&refsw_settle_vcm_ns"
if gap_ok = 1
  echo "refsw_bbm_ns = $&refsw_bbm_ns"
else
  echo "refsw: a path did not switch, so no refsw_bbm_ns"
end
echo "refsw_vdda_pj = $&refsw_vdda_pj"

* run time for the CPU table in doc/runs
rusage totalcputime
.endc
.end
