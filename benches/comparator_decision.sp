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
* V^2/Hz, the two loads of one output as a current in A^2/Hz), the latch's input-referred
* sigma from its own run, and the input step, all at tt (schematic, model characterisation
* at tt). The model's characterisation sets them again at its corner.
.param pair_density=9.21e-17
.param load_density=2.77e-24
.param latch_sigma=0.41e-3
.param input_step=185e-6
.param cycles=1005
.csparam cycles={cycles}

* trrandom holds each draw for a step, so its one-sided density is 2 sigma^2 step
* sinc^2(pi f step). 4 ns keeps the droop under 2 % at the preamplifier's 16 MHz pole and
* gives two to three draws between the equaliser's release and the latch's edge. A 5 ns
* step stopped the run at 10 ns with "Timestep too small" on two of its own breakpoints.
.param pre_step=4n
.param pre_sigma={sqrt(pair_density/(2*pre_step))}
.param load_sigma={sqrt(load_density/(2*pre_step))}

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
* side, which take nearly as many time points a cycle as one.
vtop topsrc 0 pwl(0 {vth+2*input_step}
+ 0.5n {vth+2*input_step} 0.8n {vth-2*input_step} 40.5n {vth-2*input_step} 40.8n {vth-input_step}
+ 80.5n {vth-input_step} 80.8n {vth} 120.5n {vth} 120.8n {vth+input_step}
+ 160.5n {vth+input_step} 160.8n {vth+2*input_step} 200.5n {vth+2*input_step}) r=0
rtop topsrc top 1k
xdac top topl vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 0 0 0 0 cdac
rtopl topl vcm 10meg
vnoisep top inp dc 0 trrandom(2 {pre_step} 0 {pre_sigma} 0)
vnoisen ref inn dc 0 trrandom(2 {pre_step} 0 {pre_sigma} 0)
xpre inp inn outp outn eq vbn vbc vdda 0 preamp
inoisep vdda outp dc 0 trrandom(2 {pre_step} 0 {load_sigma} 0)
inoisen vdda outn dc 0 trrandom(2 {pre_step} 0 {load_sigma} 0)
xeqdrive clk_a 0 done eq vdda 0 eqdrive
xlclkinv latch_clkb latch_clk vdda 0 invstrong

* The latch's own noise is one draw a decision at its input, changed 5 ns after each
* falling edge while the latch is reset and the preamplifier equalised, off the 4 ns grid.
vnoisel outp latch_inp dc 0 trrandom(2 40n 5n {latch_sigma} 0)
xlat latch_inp outn latch_clk q qb done vdda 0 latch
cq q 0 5f

.save v(vdda) v(q)

.control
set num_threads=1
option klu
* the latch resolves sub-millivolt inputs only at a tight truncation tolerance
option trtol=1
let stop = 40e-9*cycles + 40e-9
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
