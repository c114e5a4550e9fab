reference switch settling and break-before-make on the msb load
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/refsw.sp
.param vdd=1.8
.param alpha=0.975
.param vcm=0.9
.param vrefp={vcm+0.4/alpha}
.param vrefn={vcm-0.4/alpha}

vdda vdda 0 {vdd}
vcm vcm 0 {vcm}
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}

* one move a 40 ns cycle, with reversals at 210 and 250 ns
vup up_src 0 pwl(0 0 10n 0 10.1n {vdd} 50n {vdd} 50.1n 0
+ 170n 0 170.1n {vdd} 210n {vdd} 210.1n 0 250n 0 250.1n {vdd} 290n {vdd} 290.1n 0)
vdn dn_src 0 pwl(0 0 90n 0 90.1n {vdd} 130n {vdd} 130.1n 0
+ 210n 0 210.1n {vdd} 250n {vdd} 250.1n 0)

rup up_src up 100
rdn dn_src dn 100
xsw up dn b vrefp vcm vrefn vdda 0 refsw
* 16 units of 36 fF
cload b 0 0.58p

.save i(vdda) v(b) v(vdda) v(vrefp) v(vcm) v(vrefn) v(xsw.pgate) v(xsw.ngate) v(xsw.mgate) v(xsw.mgateb)
.tran 5p 330n

.control
set num_threads=1
run

* path states from the gates at half supply
let half = 0.5*v(vdda)
let pon = v(xsw.pgate) lt half
let non = v(xsw.ngate) gt half
let mon = (v(xsw.mgate) gt half) or (v(xsw.mgateb) lt half)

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
let settle = vector(8)
let toref = vector(8)
let gap = vector(8)

let gap_ok = 1
let k = 0
repeat 8
  let t0 = start[k]
  let window = (time gt t0) and (time lt t0 + 39n)
  if k eq 0 or k eq 4 or k eq 6
    let target = v(vrefp)
    let toref[k] = 1
  end
  if k eq 1 or k eq 3 or k eq 7
    let target = v(vcm)
    let toref[k] = 0
  end
  if k eq 2 or k eq 5
    let target = v(vrefn)
    let toref[k] = 1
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
  let outside = window*(abs(v(b) - target) gt 0.2m)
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

* supply energy over the eight moves
meas tran vdda_charge integ i(vdda) from=5n to=330n
let refsw_vdda_pj = -1e12*vdda_charge*v(vdda)[0]

let settle_ns = settle*1e9
let gap_ns = gap*1e9
let refsw_settle_ns = vecmax(settle_ns)
let refsw_settle_ref_ns = vecmax(settle_ns*toref)
let refsw_settle_vcm_ns = vecmax(settle_ns*(1 - toref))
let refsw_bbm_ns = vecmin(gap_ns)
echo "settle by transition (ns): $&settle_ns"
echo "gap by transition (ns): $&gap_ns"
echo "refsw_settle_ns = $&refsw_settle_ns"
echo "refsw_settle_ref_ns = $&refsw_settle_ref_ns"
echo "refsw_settle_vcm_ns = $&refsw_settle_vcm_ns"
if gap_ok = 1
  echo "refsw_bbm_ns = $&refsw_bbm_ns"
else
  echo "refsw: a path did not switch, so no refsw_bbm_ns"
end
echo "refsw_vdda_pj = $&refsw_vdda_pj"
.endc
.end
