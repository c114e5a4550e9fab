comparator offset and preamplifier loop gain over 24 mismatched instances
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/bias.sp
.include spice/preamp.sp
.include spice/latch.sp
.include spice/daylight_sar.sp
.param vdd=1.8
.param vth=1.06

vdda vdda 0 {vdd}
vth vth 0 {vth}
ib vdda ibias 5u
xbias ibias vbn vbc vdda 0 bias

* The input ramps 1 mV a clock period from VTH - 24 mV, so each latch turns to 1 at the
* first edge past its own offset.
vramp ramp 0 pwl(0 {vth-0.024} 20n {vth-0.024} 1940n {vth+0.024})
rramp ramp inp 1k

* clock and the analog top's equaliser pulse
vclkin clkin 0 pulse(0 {vdd} 19.9n 0.2n 0.2n 19.8n 40n)
xclkbuf clkin clk_a vdda 0 bufweak
xlclk clk_a vdda latch_clkb vdda 0 nand2
xlclkinv latch_clkb latch_clk vdda 0 invstrong
xdly1 clk_a clkd1 vdda 0 invslow
xdly2 clkd1 clkd2 vdda 0 invslow
xdly3 clkd2 clkd3 vdda 0 invslow
xpulse clk_a clkd3 eq_pulse vdda 0 nor2
xeqor eq_pulse 0 eqb vdda 0 nor2
xeqinv eqb eq vdda 0 invweak

* instances, each its own mismatch draw
xpre1 inp vth outp1 outn1 eq vbn vbc vdda 0 preamp
xlat1 outp1 outn1 latch_clk q1 qb1 vdda 0 latch
xpre2 inp vth outp2 outn2 eq vbn vbc vdda 0 preamp
xlat2 outp2 outn2 latch_clk q2 qb2 vdda 0 latch
xpre3 inp vth outp3 outn3 eq vbn vbc vdda 0 preamp
xlat3 outp3 outn3 latch_clk q3 qb3 vdda 0 latch
xpre4 inp vth outp4 outn4 eq vbn vbc vdda 0 preamp
xlat4 outp4 outn4 latch_clk q4 qb4 vdda 0 latch
xpre5 inp vth outp5 outn5 eq vbn vbc vdda 0 preamp
xlat5 outp5 outn5 latch_clk q5 qb5 vdda 0 latch
xpre6 inp vth outp6 outn6 eq vbn vbc vdda 0 preamp
xlat6 outp6 outn6 latch_clk q6 qb6 vdda 0 latch
xpre7 inp vth outp7 outn7 eq vbn vbc vdda 0 preamp
xlat7 outp7 outn7 latch_clk q7 qb7 vdda 0 latch
xpre8 inp vth outp8 outn8 eq vbn vbc vdda 0 preamp
xlat8 outp8 outn8 latch_clk q8 qb8 vdda 0 latch
xpre9 inp vth outp9 outn9 eq vbn vbc vdda 0 preamp
xlat9 outp9 outn9 latch_clk q9 qb9 vdda 0 latch
xpre10 inp vth outp10 outn10 eq vbn vbc vdda 0 preamp
xlat10 outp10 outn10 latch_clk q10 qb10 vdda 0 latch
xpre11 inp vth outp11 outn11 eq vbn vbc vdda 0 preamp
xlat11 outp11 outn11 latch_clk q11 qb11 vdda 0 latch
xpre12 inp vth outp12 outn12 eq vbn vbc vdda 0 preamp
xlat12 outp12 outn12 latch_clk q12 qb12 vdda 0 latch
xpre13 inp vth outp13 outn13 eq vbn vbc vdda 0 preamp
xlat13 outp13 outn13 latch_clk q13 qb13 vdda 0 latch
xpre14 inp vth outp14 outn14 eq vbn vbc vdda 0 preamp
xlat14 outp14 outn14 latch_clk q14 qb14 vdda 0 latch
xpre15 inp vth outp15 outn15 eq vbn vbc vdda 0 preamp
xlat15 outp15 outn15 latch_clk q15 qb15 vdda 0 latch
xpre16 inp vth outp16 outn16 eq vbn vbc vdda 0 preamp
xlat16 outp16 outn16 latch_clk q16 qb16 vdda 0 latch
xpre17 inp vth outp17 outn17 eq vbn vbc vdda 0 preamp
xlat17 outp17 outn17 latch_clk q17 qb17 vdda 0 latch
xpre18 inp vth outp18 outn18 eq vbn vbc vdda 0 preamp
xlat18 outp18 outn18 latch_clk q18 qb18 vdda 0 latch
xpre19 inp vth outp19 outn19 eq vbn vbc vdda 0 preamp
xlat19 outp19 outn19 latch_clk q19 qb19 vdda 0 latch
xpre20 inp vth outp20 outn20 eq vbn vbc vdda 0 preamp
xlat20 outp20 outn20 latch_clk q20 qb20 vdda 0 latch
xpre21 inp vth outp21 outn21 eq vbn vbc vdda 0 preamp
xlat21 outp21 outn21 latch_clk q21 qb21 vdda 0 latch
xpre22 inp vth outp22 outn22 eq vbn vbc vdda 0 preamp
xlat22 outp22 outn22 latch_clk q22 qb22 vdda 0 latch
xpre23 inp vth outp23 outn23 eq vbn vbc vdda 0 preamp
xlat23 outp23 outn23 latch_clk q23 qb23 vdda 0 latch
xpre24 inp vth outp24 outn24 eq vbn vbc vdda 0 preamp
xlat24 outp24 outn24 latch_clk q24 qb24 vdda 0 latch

.save v(inp) v(clk_a) v(eq) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) 

.control
set num_threads=1
let count = 24

* loop gain of each cross-coupled load at the operating point, inputs at VTH
alter vramp pwl = [ 0 1.06 1 1.06 ]
op
let loop_gain = vector(count)
let gn = @m.xpre1.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre1.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre1.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre1.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre1.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre1.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre1.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre1.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[0] = @m.xpre1.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre1.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre2.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre2.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre2.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre2.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre2.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre2.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre2.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre2.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[1] = @m.xpre2.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre2.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre3.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre3.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre3.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre3.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre3.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre3.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre3.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre3.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[2] = @m.xpre3.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre3.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre4.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre4.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre4.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre4.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre4.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre4.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre4.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre4.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[3] = @m.xpre4.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre4.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre5.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre5.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre5.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre5.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre5.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre5.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre5.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre5.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[4] = @m.xpre5.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre5.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre6.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre6.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre6.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre6.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre6.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre6.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre6.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre6.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[5] = @m.xpre6.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre6.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre7.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre7.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre7.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre7.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre7.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre7.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre7.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre7.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[6] = @m.xpre7.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre7.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre8.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre8.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre8.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre8.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre8.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre8.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre8.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre8.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[7] = @m.xpre8.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre8.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre9.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre9.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre9.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre9.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre9.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre9.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre9.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre9.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[8] = @m.xpre9.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre9.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre10.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre10.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre10.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre10.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre10.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre10.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre10.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre10.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[9] = @m.xpre10.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre10.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre11.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre11.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre11.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre11.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre11.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre11.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre11.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre11.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[10] = @m.xpre11.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre11.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre12.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre12.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre12.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre12.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre12.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre12.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre12.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre12.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[11] = @m.xpre12.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre12.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre13.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre13.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre13.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre13.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre13.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre13.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre13.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre13.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[12] = @m.xpre13.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre13.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre14.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre14.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre14.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre14.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre14.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre14.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre14.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre14.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[13] = @m.xpre14.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre14.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre15.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre15.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre15.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre15.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre15.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre15.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre15.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre15.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[14] = @m.xpre15.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre15.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre16.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre16.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre16.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre16.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre16.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre16.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre16.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre16.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[15] = @m.xpre16.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre16.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre17.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre17.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre17.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre17.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre17.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre17.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre17.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre17.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[16] = @m.xpre17.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre17.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre18.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre18.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre18.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre18.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre18.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre18.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre18.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre18.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[17] = @m.xpre18.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre18.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre19.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre19.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre19.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre19.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre19.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre19.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre19.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre19.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[18] = @m.xpre19.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre19.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre20.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre20.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre20.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre20.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre20.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre20.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre20.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre20.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[19] = @m.xpre20.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre20.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre21.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre21.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre21.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre21.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre21.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre21.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre21.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre21.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[20] = @m.xpre21.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre21.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre22.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre22.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre22.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre22.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre22.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre22.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre22.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre22.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[21] = @m.xpre22.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre22.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre23.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre23.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre23.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre23.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre23.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre23.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre23.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre23.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[22] = @m.xpre23.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre23.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre24.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre24.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre24.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre24.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre24.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre24.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre24.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre24.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[23] = @m.xpre24.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre24.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let preamp_loop_gain_max = vecmax(loop_gain)

* offsets from the ramp
alter vramp pwl = [ 0 1.036 20n 1.036 1940n 1.084 ]
tran 50p 1960n
meas tran vsup find v(vdda) at=1n
let half = vsup/2
let offset_mv = vector(count)
let unresolved = 0
let k = 0
while k < count
  let n = k + 1
  let tflip = -1
  meas tran tflip when v(q$&n)=$&half rise=1 from=70n
  if tflip < 0
    let unresolved = unresolved + 1
    let offset_mv[k] = 99
  else
    let edge = 20e-9 + 40e-9*floor((tflip - 20e-9)/40e-9)
    let offset_mv[k] = 1000*(-0.024 + 0.048*(edge - 20e-9)/1920e-9) - 0.5
  end
  let k = k + 1
end
let offset_mean_mv = mean(offset_mv)
let offset_sigma_mv = sqrt(mean((offset_mv - offset_mean_mv)^2)*count/(count - 1))
let offset_max_mv = vecmax(abs(offset_mv))
let offset_6sigma_mv = abs(offset_mean_mv) + 6*offset_sigma_mv
echo "offsets (mV): $&offset_mv"
echo "loop gains: $&loop_gain"
if unresolved > 0
  echo "comparator_offset: $&unresolved instances never turned to 1 within 24 mV"
end
echo "offset_mean_mv = $&offset_mean_mv"
echo "offset_sigma_mv = $&offset_sigma_mv"
echo "offset_max_mv = $&offset_max_mv"
echo "offset_6sigma_mv = $&offset_6sigma_mv"
echo "preamp_loop_gain_max = $&preamp_loop_gain_max"
.endc
.end
