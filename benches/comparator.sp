comparator resolving 0.4 mV after a decision of the other sign
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/bias.sp
.include spice/preamp.sp
.include spice/latch.sp
.include spice/cdac.sp
.param vdd=1.8
.param vth=1.06
.param vcm=0.9
* input after the decision of the other sign; the datasheet sweeps it
.param overdrive=0.4m

* supplies, split by block, the clock buffer counts in none
vdda vdda 0 {vdd}
vpre vpre 0 {vdd}
vlatch vlatch 0 {vdd}
vclock vclock 0 {vdd}
vcm vcm 0 {vcm}
vth inn 0 {vth}

* bias current
ib vdda ibias 5u

* top plate, stepped through 1 kohm at the falling edges
vtop topsrc 0 pwl(0 {vth} 1n {vth} 2n {vth-0.010} 42n {vth-0.010} 42.5n {vth+overdrive}) ac 1
rtop topsrc top 1k
xdac top topl vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 0 0 0 0 cdac
rtopl topl vcm 10meg

* clock, 25 MHz with 150 ps edges, buffered
vclkin clkin 0 pwl(0 0 20n 0 20.15n {vdd} 40n {vdd} 40.15n 0 60n 0 60.15n {vdd} 80n {vdd} 80.15n 0)
xb1p clkb clkin vclock vclock sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1n clkb clkin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2p clk clkb vclock vclock sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb2n clk clkb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* equaliser pulses while the top plate moves, each ending 12.8 ns after the falling edge
* as the analog top's does at ss_cold, where the row is read
veq eq_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 12.8n {vdd} 12.9n 0 41n 0 41.1n {vdd} 52.8n {vdd} 52.9n 0)
req eq_src eq 200

xbias ibias vbn vbc vdda 0 bias
xpre top inn outp outn eq vbn vbc vpre 0 preamp
xlat outp outn clk q qb done vlatch 0 latch
cq q 0 5f
* the analog top's equaliser gate on DONE
cdone done 0 3f

.save v(top) v(outp) v(outn) v(clk) v(q) v(qb) i(vdda) i(vpre) i(vlatch) v(vdda) v(xbias.vbn) v(xpre.tail)
.tran 10p 90n

.control
set num_threads=1
op
let tail_ua = -1e6*i(vpre)
print tail_ua
ac lin 1 1k 1k
let preamp_gain = vm(outp, outn)/vm(top)
print preamp_gain
run
meas tran vsup find v(vdda) at=1n
let half = vsup/2

* crossings from vectors, so that a missing edge gives a large figure and no failed measure
let after = (time gt 55n)*(v(clk) gt half)
let tclk = vecmin(time*after + (1 - after))
let after = (time gt tclk)*(v(q) gt half)
let tq = vecmin(time*after + (1 - after))
meas tran first_q_v max v(q) from=28n to=58n
meas tran early_q_v find v(q) at=59n
* A wrong first decision, or Q high before the edge, adds 1000 ns to fail the row.
let false_decision = (first_q_v gt half) + (early_q_v gt half)
let t_resolve_ns = 1e9*(tq - tclk) + 1000*false_decision
print false_decision
* With no clock edge or no Q edge the difference means nothing, so no figure is printed.
if tclk lt 1 and tq lt 1
  print t_resolve_ns
else
  echo "comparator: no clock edge or no Q edge after 55 ns, so no t_resolve_ns"
end

meas tran top_v find v(top) at=59n
let overdrive_uv = 1e6*(top_v - 1.06)
print overdrive_uv
meas tran ivdda avg i(vdda) from=40n to=80n
meas tran ivpre avg i(vpre) from=40n to=80n
meas tran ivlatch avg i(vlatch) from=40n to=80n
let p_latch_uw = -1e6*vsup*ivlatch
let p_comp_uw = -1e6*vsup*(ivdda + ivpre + ivlatch)
print p_latch_uw
print p_comp_uw

* run time for the CPU table in doc/runs
rusage totalcputime
.endc
.end
