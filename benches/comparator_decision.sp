comparator decision noise, preamplifier and latch in the analog top's timing at 25 MHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/bias.sp
.include spice/preamp.sp
.include spice/latch.sp
.include spice/cdac.sp
.include spice/daylight_sar.sp
.param vdd=1.8
.param vth=1.06
.param vcm=0.9

* noise sizes
* Thermal densities of the preamplifier from its .noise (each input device gate-referred in
* V^2/Hz, the two loads of one output as a current in A^2/Hz), the latch input pair's
* gate-referred density at the start of evaluation, the latch clock's edge within a cycle,
* the latch's time to decide with 1 mV, and the input step, all at tt (schematic, model
* characterisation at tt). The model's characterisation sets them
* again at its corner.
.param pair_density=9.21e-17
.param load_density=2.77e-24
.param latch_density=1.62e-17
.param latch_edge=20.51e-9
.param latch_decide=0.305e-9
.param input_step=122e-6
.param input_offset=0
.param cycles=1005
.csparam cycles={cycles}
* A run of 15 cycles stopped with "Timestep too small" at its last time point, where the
* stop met the noise sources' 4 ns breakpoints, so short runs stop 1 ns earlier.
.param stop_after=40e-9
.csparam stop_after={stop_after}

* trrandom holds each draw for a step, so its one-sided density is 2 sigma^2 step
* sinc^2(pi f step). 4 ns keeps the droop under 2 % at the preamplifier's 16 MHz pole and
* gives two to three draws between the equaliser's release and the latch's edge. A 5 ns
* step stopped the run at 10 ns with "Timestep too small" on two of its own breakpoints.
.param pre_step=4n
.param pre_sigma={sqrt(pair_density/(2*pre_step))}
.param load_sigma={sqrt(load_density/(2*pre_step))}

* The latch input pair integrates for about a third of its time to decide. Its noise is
* drawn in eight steps of a sixth of that time from the clock's edge, so each integration
* holds two or more draws, and held at zero for the rest of the cycle, which keeps the
* breakpoints to the window. Both devices' noise is put on one gate, twice the density.
.param latch_step={latch_decide/6}
.param latch_sigma={sqrt(2*latch_density/(2*latch_step))}
.param latch_start={latch_edge-0.1n}
* ramps of a tenth of a step, which fine steps in the latch resolve anyway
.param latch_ramp={latch_step/10}

vdda vdda 0 {vdd}
vcm vcm 0 {vcm}
vref ref 0 {vth}
ib vdda ibias 5u
xbias ibias vbn vbc vdda 0 bias

* clock as in the analog top, rising at 20 ns and every 40 ns
vclkin clkin 0 pulse(0 {vdd} 19.9n 0.2n 0.2n 19.8n 40n)
xclkbuf clkin clk_a vdda 0 bufweak
xlclk clk_a vdda latch_clkb vdda 0 nand2

* one comparator of the analog top
* TOP steps through -2, -1, 0, 1 and 2 input steps about VTH, one a cycle, 0.5 ns after each
* falling edge as a plate would, through 1 kohm into the array. One cell taking the five
* inputs in turn costs about two thirds of the CPU time a decision of ten cells side by
* side, which take nearly as many time points a cycle as one. The waveform repeats from
* 0.5 ns, so that its period is five cycles exactly. The steps are taken about VTH plus
* input_offset, which the characterisation sets to the comparator's own threshold.
.param centre={vth+input_offset}
vtop topsrc 0 pwl(0 {centre+2*input_step}
+ 0.5n {centre+2*input_step} 0.8n {centre-2*input_step} 40.5n {centre-2*input_step} 40.8n {centre-input_step}
+ 80.5n {centre-input_step} 80.8n {centre} 120.5n {centre} 120.8n {centre+input_step}
+ 160.5n {centre+input_step} 160.8n {centre+2*input_step} 200.5n {centre+2*input_step}) r=0.5n
rtop topsrc top 1k
xdac top topl vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 0 0 0 0 cdac
rtopl topl vcm 10meg
vnoisep top inp dc 0 trrandom(2 {pre_step} 0 {pre_sigma} 0)
vnoisen ref inn dc 0 trrandom(2 {pre_step} 0 {pre_sigma} 0)
xpre inp inn outp outn eq vbn vbc vdda 0 preamp
* trrandom on a current source never draws again in ngspice-45, so the loads' noise
* currents come from voltage sources through 1 S.
vloadp loadp 0 dc 0 trrandom(2 {pre_step} 0 {load_sigma} 0)
vloadn loadn 0 dc 0 trrandom(2 {pre_step} 0 {load_sigma} 0)
gloadp vdda outp loadp 0 1
gloadn vdda outn loadn 0 1
xeqdrive clk_a 0 done eq vdda 0 eqdrive
xlclkinv latch_clkb latch_clk vdda 0 invstrong

* latch input noise
* The windows' draws change on the preamplifier's own 4 ns breakpoints, which adds none,
* and each window reads its own source. A draw of its own a cycle, changed in reset, set
* a breakpoint that met the repeating TOP waveform's at 2.6065 us and stopped the run with
* "Timestep too small".
vlatch0 latch0 0 dc 0 trrandom(2 {pre_step} 0 {latch_sigma} 0)
vlatch1 latch1 0 dc 0 trrandom(2 {pre_step} 0 {latch_sigma} 0)
vlatch2 latch2 0 dc 0 trrandom(2 {pre_step} 0 {latch_sigma} 0)
vlatch3 latch3 0 dc 0 trrandom(2 {pre_step} 0 {latch_sigma} 0)
vlatch4 latch4 0 dc 0 trrandom(2 {pre_step} 0 {latch_sigma} 0)
vlatch5 latch5 0 dc 0 trrandom(2 {pre_step} 0 {latch_sigma} 0)
vlatch6 latch6 0 dc 0 trrandom(2 {pre_step} 0 {latch_sigma} 0)
vlatch7 latch7 0 dc 0 trrandom(2 {pre_step} 0 {latch_sigma} 0)
vwindow0 window0 0 pulse(0 1 {latch_start+0*latch_step} {latch_ramp} {latch_ramp} {latch_step-latch_ramp} 40n)
vwindow1 window1 0 pulse(0 1 {latch_start+1*latch_step} {latch_ramp} {latch_ramp} {latch_step-latch_ramp} 40n)
vwindow2 window2 0 pulse(0 1 {latch_start+2*latch_step} {latch_ramp} {latch_ramp} {latch_step-latch_ramp} 40n)
vwindow3 window3 0 pulse(0 1 {latch_start+3*latch_step} {latch_ramp} {latch_ramp} {latch_step-latch_ramp} 40n)
vwindow4 window4 0 pulse(0 1 {latch_start+4*latch_step} {latch_ramp} {latch_ramp} {latch_step-latch_ramp} 40n)
vwindow5 window5 0 pulse(0 1 {latch_start+5*latch_step} {latch_ramp} {latch_ramp} {latch_step-latch_ramp} 40n)
vwindow6 window6 0 pulse(0 1 {latch_start+6*latch_step} {latch_ramp} {latch_ramp} {latch_step-latch_ramp} 40n)
vwindow7 window7 0 pulse(0 1 {latch_start+7*latch_step} {latch_ramp} {latch_ramp} {latch_step-latch_ramp} 40n)
blatch outp latch_inp v=v(latch0)*v(window0) + v(latch1)*v(window1) + v(latch2)*v(window2) + v(latch3)*v(window3) +
+ v(latch4)*v(window4) + v(latch5)*v(window5) + v(latch6)*v(window6) + v(latch7)*v(window7)
xlat latch_inp outn latch_clk q qb done vdda 0 latch
cq q 0 5f

.save v(vdda) v(q)

.control
set num_threads=1
option klu
* the latch resolves sub-millivolt inputs only at a tight truncation tolerance
option trtol=1
let stop = 40e-9*cycles + stop_after
tran 20p $&stop 0 10n
rusage all

* Decision k is read 18 ns after rising edge k, while the set-reset stage holds it, and saw
* input k modulo 5. The first five let the bias and the equaliser settle.
let first = 5
let counted = cycles - first
echo "first_decision = $&first"
echo "decisions_each = $&counted"
set filetype=ascii
write decision.raw v(vdda) v(q)
.endc
.end
