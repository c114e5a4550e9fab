comparator offset and preamplifier loop gain over mismatched instances
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/bias.sp
.include spice/preamp.sp
.include spice/latch.sp
.param vdd=1.8
.param vth=1.06

vdda vdda 0 {vdd}
vth vth 0 {vth}
ib vdda ibias 5u
xbias ibias vbn vbc vdda 0 bias

* Preamplifiers, each its own mismatch draw, on one input that starts at VTH for the
* operating point and then ramps 80 mV up and down. The two crossings of each output are
* averaged, so the lag of the output cancels.
vin insrc 0 pwl(0 {vth} 20n {vth} 30n {vth-0.04} 430n {vth+0.04} 830n {vth-0.04})
rin insrc inp 100
xpre1 inp vth outp1 outn1 0 vbn vbc vdda 0 preamp
xpre2 inp vth outp2 outn2 0 vbn vbc vdda 0 preamp
xpre3 inp vth outp3 outn3 0 vbn vbc vdda 0 preamp
xpre4 inp vth outp4 outn4 0 vbn vbc vdda 0 preamp
xpre5 inp vth outp5 outn5 0 vbn vbc vdda 0 preamp
xpre6 inp vth outp6 outn6 0 vbn vbc vdda 0 preamp
xpre7 inp vth outp7 outn7 0 vbn vbc vdda 0 preamp
xpre8 inp vth outp8 outn8 0 vbn vbc vdda 0 preamp
xpre9 inp vth outp9 outn9 0 vbn vbc vdda 0 preamp
xpre10 inp vth outp10 outn10 0 vbn vbc vdda 0 preamp
xpre11 inp vth outp11 outn11 0 vbn vbc vdda 0 preamp
xpre12 inp vth outp12 outn12 0 vbn vbc vdda 0 preamp
xpre13 inp vth outp13 outn13 0 vbn vbc vdda 0 preamp
xpre14 inp vth outp14 outn14 0 vbn vbc vdda 0 preamp
xpre15 inp vth outp15 outn15 0 vbn vbc vdda 0 preamp
xpre16 inp vth outp16 outn16 0 vbn vbc vdda 0 preamp
xpre17 inp vth outp17 outn17 0 vbn vbc vdda 0 preamp
xpre18 inp vth outp18 outn18 0 vbn vbc vdda 0 preamp
xpre19 inp vth outp19 outn19 0 vbn vbc vdda 0 preamp
xpre20 inp vth outp20 outn20 0 vbn vbc vdda 0 preamp
xpre21 inp vth outp21 outn21 0 vbn vbc vdda 0 preamp
xpre22 inp vth outp22 outn22 0 vbn vbc vdda 0 preamp
xpre23 inp vth outp23 outn23 0 vbn vbc vdda 0 preamp
xpre24 inp vth outp24 outn24 0 vbn vbc vdda 0 preamp

* Latches alone, each its own draw, fed a differential ramp of 6 mV a clock period about
* the output level of the first preamplifier.
vramp ramp 0 pwl(0 -0.06 20n -0.06 820n 0.06)
bcommon common 0 v=(v(outp1)+v(outn1))/2
blatchp lsrcp 0 v=v(common)+v(ramp)/2
blatchn lsrcn 0 v=v(common)-v(ramp)/2
rlatchp lsrcp linp 1k
rlatchn lsrcn linn 1k
clatchp linp 0 300f
clatchn linn 0 300f
vclk clk 0 pulse(0 {vdd} 19.9n 0.2n 0.2n 19.8n 40n)
xlat1 linp linn clk q1 qb1 done1 vdda 0 latch
xlat2 linp linn clk q2 qb2 done2 vdda 0 latch
xlat3 linp linn clk q3 qb3 done3 vdda 0 latch
xlat4 linp linn clk q4 qb4 done4 vdda 0 latch
xlat5 linp linn clk q5 qb5 done5 vdda 0 latch
xlat6 linp linn clk q6 qb6 done6 vdda 0 latch
xlat7 linp linn clk q7 qb7 done7 vdda 0 latch
xlat8 linp linn clk q8 qb8 done8 vdda 0 latch
xlat9 linp linn clk q9 qb9 done9 vdda 0 latch
xlat10 linp linn clk q10 qb10 done10 vdda 0 latch
xlat11 linp linn clk q11 qb11 done11 vdda 0 latch
xlat12 linp linn clk q12 qb12 done12 vdda 0 latch

.save v(vdda) v(inp) v(ramp) v(clk) v(outp1) v(outn1) v(outp2) v(outn2) v(outp3) v(outn3) v(outp4) v(outn4) v(outp5) v(outn5) v(outp6) v(outn6) v(outp7) v(outn7) v(outp8) v(outn8) v(outp9) v(outn9) v(outp10) v(outn10) v(outp11) v(outn11) v(outp12) v(outn12) v(outp13) v(outn13) v(outp14) v(outn14) v(outp15) v(outn15) v(outp16) v(outn16) v(outp17) v(outn17) v(outp18) v(outn18) v(outp19) v(outn19) v(outp20) v(outn20) v(outp21) v(outn21) v(outp22) v(outn22) v(outp23) v(outn23) v(outp24) v(outn24)
+ v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12)

.control
set num_threads=1
let preamps = 24
let latches = 12

* loop gain of each cross-coupled load with both inputs at VTH
op
let loop_gain = vector(preamps)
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
set loop_gains = "$&loop_gain"
set loop_gain_max = "$&preamp_loop_gain_max"

tran 0.1n 850n 0 2n
meas tran vsup find v(vdda) at=1n
let half = vsup/2

* preamplifier offsets, the input where OUTP crosses OUTN on the way up and down
let pre_offset_mv = vector(preamps)
let unbalanced = 0
let k = 0
while k < preamps
  let n = k + 1
  let vup = -1
  let vdown = -1
  meas tran vup find v(inp) when v(outp$&n)=v(outn$&n) cross=1 from=35n
  meas tran vdown find v(inp) when v(outp$&n)=v(outn$&n) cross=2 from=35n
  if vup < 0 or vdown < 0
    let unbalanced = unbalanced + 1
  end
  let pre_offset_mv[k] = 1000*((vup + vdown)/2 - 1.06)
  let k = k + 1
end

* gain of the first preamplifier over 10 mV about VTH on the way up
meas tran tlow when v(inp)=1.055 cross=1 from=35n
meas tran thigh when v(inp)=1.065 cross=1 from=35n
meas tran plow find v(outp1) at=$&tlow
meas tran nlow find v(outn1) at=$&tlow
meas tran phigh find v(outp1) at=$&thigh
meas tran nhigh find v(outn1) at=$&thigh
let pre_gain_vth = ((phigh - nhigh) - (plow - nlow))/0.01

* latch offsets, the first edge at which each decides 1, referred to the input through
* that gain
let latch_offset_mv = vector(latches)
let unresolved = 0
let k = 0
while k < latches
  let n = k + 1
  let tflip = -1
  meas tran tflip when v(q$&n)=$&half rise=1 from=70n
  if tflip < 0
    let unresolved = unresolved + 1
  end
  let edge = 20e-9 + 40e-9*floor((tflip - 20e-9)/40e-9)
  let latch_offset_mv[k] = 1000*(-0.06 + 0.12*(edge - 20e-9)/800e-9) - 3
  let k = k + 1
end

* room for six sigma of the whole offset in the reset conversion's margins
let pre_mean = mean(pre_offset_mv)
let pre_sigma = sqrt(mean((pre_offset_mv - pre_mean)^2)*preamps/(preamps - 1))
let latch_mean = mean(latch_offset_mv)/pre_gain_vth
let latch_sigma = sqrt(mean((latch_offset_mv - mean(latch_offset_mv))^2)*latches/(latches - 1))/pre_gain_vth
let offset_mean_mv = pre_mean + latch_mean
let offset_sigma_mv = sqrt(pre_sigma^2 + latch_sigma^2)
let offset_max_mv = vecmax(abs(pre_offset_mv)) + vecmax(abs(latch_offset_mv))/pre_gain_vth
let offset_6sigma_mv = abs(offset_mean_mv) + 6*offset_sigma_mv
echo "preamplifier offsets (mV): $&pre_offset_mv"
echo "latch offsets at the latch (mV): $&latch_offset_mv"
echo "loop gains: $loop_gains"
echo "preamplifier gain $&pre_gain_vth, latch share at the input: mean $&latch_mean mV, sigma $&latch_sigma mV"
if unbalanced = 0 and unresolved = 0
  echo "offset_mean_mv = $&offset_mean_mv"
  echo "offset_sigma_mv = $&offset_sigma_mv"
  echo "offset_max_mv = $&offset_max_mv"
  echo "offset_6sigma_mv = $&offset_6sigma_mv"
  echo "preamp_loop_gain_max = $loop_gain_max"
else
  echo "comparator_offset: $&unbalanced preamplifiers did not balance within 40 mV or $&unresolved latches did not turn within 60 mV, so no figure"
end

* run time for the CPU table in doc/runs
rusage totalcputime
.endc
.end
