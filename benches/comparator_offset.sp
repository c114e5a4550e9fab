preamplifier offset and loop gain over 48 mismatched instances
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/bias.sp
.include spice/preamp.sp
.param vdd=1.8
.param vth=1.06

vdda vdda 0 {vdd}
vth vth 0 {vth}
ib vdda ibias 5u
xbias ibias vbn vbc vdda 0 bias

* preamplifiers, each its own mismatch draw, swept together on INP
vin inp 0 dc {vth}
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
xpre25 inp vth outp25 outn25 0 vbn vbc vdda 0 preamp
xpre26 inp vth outp26 outn26 0 vbn vbc vdda 0 preamp
xpre27 inp vth outp27 outn27 0 vbn vbc vdda 0 preamp
xpre28 inp vth outp28 outn28 0 vbn vbc vdda 0 preamp
xpre29 inp vth outp29 outn29 0 vbn vbc vdda 0 preamp
xpre30 inp vth outp30 outn30 0 vbn vbc vdda 0 preamp
xpre31 inp vth outp31 outn31 0 vbn vbc vdda 0 preamp
xpre32 inp vth outp32 outn32 0 vbn vbc vdda 0 preamp
xpre33 inp vth outp33 outn33 0 vbn vbc vdda 0 preamp
xpre34 inp vth outp34 outn34 0 vbn vbc vdda 0 preamp
xpre35 inp vth outp35 outn35 0 vbn vbc vdda 0 preamp
xpre36 inp vth outp36 outn36 0 vbn vbc vdda 0 preamp
xpre37 inp vth outp37 outn37 0 vbn vbc vdda 0 preamp
xpre38 inp vth outp38 outn38 0 vbn vbc vdda 0 preamp
xpre39 inp vth outp39 outn39 0 vbn vbc vdda 0 preamp
xpre40 inp vth outp40 outn40 0 vbn vbc vdda 0 preamp
xpre41 inp vth outp41 outn41 0 vbn vbc vdda 0 preamp
xpre42 inp vth outp42 outn42 0 vbn vbc vdda 0 preamp
xpre43 inp vth outp43 outn43 0 vbn vbc vdda 0 preamp
xpre44 inp vth outp44 outn44 0 vbn vbc vdda 0 preamp
xpre45 inp vth outp45 outn45 0 vbn vbc vdda 0 preamp
xpre46 inp vth outp46 outn46 0 vbn vbc vdda 0 preamp
xpre47 inp vth outp47 outn47 0 vbn vbc vdda 0 preamp
xpre48 inp vth outp48 outn48 0 vbn vbc vdda 0 preamp

.save v(inp) v(outp1) v(outn1) v(outp2) v(outn2) v(outp3) v(outn3) v(outp4) v(outn4) v(outp5) v(outn5) v(outp6) v(outn6) v(outp7) v(outn7) v(outp8) v(outn8) v(outp9) v(outn9) v(outp10) v(outn10) v(outp11) v(outn11) v(outp12) v(outn12) v(outp13) v(outn13) v(outp14) v(outn14) v(outp15) v(outn15) v(outp16) v(outn16) v(outp17) v(outn17) v(outp18) v(outn18) v(outp19) v(outn19) v(outp20) v(outn20) v(outp21) v(outn21) v(outp22) v(outn22) v(outp23) v(outn23) v(outp24) v(outn24) v(outp25) v(outn25) v(outp26) v(outn26) v(outp27) v(outn27) v(outp28) v(outn28) v(outp29) v(outn29) v(outp30) v(outn30) v(outp31) v(outn31) v(outp32) v(outn32) v(outp33) v(outn33) v(outp34) v(outn34) v(outp35) v(outn35) v(outp36) v(outn36) v(outp37) v(outn37) v(outp38) v(outn38) v(outp39) v(outn39) v(outp40) v(outn40) v(outp41) v(outn41) v(outp42) v(outn42) v(outp43) v(outn43) v(outp44) v(outn44) v(outp45) v(outn45) v(outp46) v(outn46) v(outp47) v(outn47) v(outp48) v(outn48) 

.control
set num_threads=1
let preamps = 48

* loop gain of each cross-coupled load, inputs at VTH; the product of the two sides is
* first-order blind to the imbalance that the offset leaves there
op
let loop_gain = vector(preamps)
let gain_at_vth = vector(preamps)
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
let gn = @m.xpre25.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre25.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre25.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre25.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre25.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre25.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre25.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre25.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[24] = @m.xpre25.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre25.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre26.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre26.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre26.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre26.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre26.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre26.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre26.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre26.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[25] = @m.xpre26.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre26.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre27.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre27.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre27.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre27.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre27.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre27.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre27.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre27.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[26] = @m.xpre27.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre27.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre28.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre28.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre28.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre28.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre28.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre28.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre28.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre28.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[27] = @m.xpre28.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre28.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre29.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre29.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre29.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre29.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre29.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre29.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre29.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre29.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[28] = @m.xpre29.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre29.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre30.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre30.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre30.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre30.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre30.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre30.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre30.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre30.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[29] = @m.xpre30.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre30.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre31.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre31.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre31.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre31.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre31.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre31.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre31.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre31.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[30] = @m.xpre31.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre31.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre32.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre32.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre32.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre32.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre32.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre32.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre32.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre32.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[31] = @m.xpre32.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre32.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre33.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre33.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre33.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre33.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre33.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre33.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre33.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre33.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[32] = @m.xpre33.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre33.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre34.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre34.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre34.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre34.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre34.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre34.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre34.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre34.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[33] = @m.xpre34.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre34.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre35.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre35.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre35.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre35.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre35.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre35.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre35.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre35.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[34] = @m.xpre35.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre35.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre36.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre36.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre36.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre36.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre36.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre36.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre36.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre36.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[35] = @m.xpre36.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre36.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre37.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre37.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre37.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre37.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre37.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre37.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre37.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre37.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[36] = @m.xpre37.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre37.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre38.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre38.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre38.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre38.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre38.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre38.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre38.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre38.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[37] = @m.xpre38.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre38.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre39.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre39.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre39.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre39.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre39.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre39.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre39.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre39.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[38] = @m.xpre39.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre39.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre40.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre40.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre40.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre40.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre40.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre40.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre40.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre40.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[39] = @m.xpre40.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre40.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre41.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre41.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre41.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre41.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre41.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre41.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre41.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre41.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[40] = @m.xpre41.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre41.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre42.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre42.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre42.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre42.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre42.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre42.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre42.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre42.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[41] = @m.xpre42.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre42.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre43.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre43.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre43.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre43.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre43.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre43.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre43.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre43.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[42] = @m.xpre43.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre43.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre44.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre44.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre44.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre44.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre44.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre44.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre44.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre44.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[43] = @m.xpre44.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre44.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre45.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre45.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre45.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre45.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre45.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre45.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre45.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre45.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[44] = @m.xpre45.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre45.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre46.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre46.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre46.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre46.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre46.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre46.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre46.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre46.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[45] = @m.xpre46.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre46.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre47.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre47.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre47.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre47.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre47.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre47.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre47.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre47.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[46] = @m.xpre47.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre47.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let gn = @m.xpre48.xm3.msky130_fd_pr__pfet_01v8[gm] + @m.xpre48.xm3.msky130_fd_pr__pfet_01v8[gds] + @m.xpre48.xm5.msky130_fd_pr__pfet_01v8[gds] + @m.xpre48.xm1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.xpre48.xm4.msky130_fd_pr__pfet_01v8[gm] + @m.xpre48.xm4.msky130_fd_pr__pfet_01v8[gds] + @m.xpre48.xm6.msky130_fd_pr__pfet_01v8[gds] + @m.xpre48.xm2.msky130_fd_pr__nfet_01v8[gds]
let loop_gain[47] = @m.xpre48.xm5.msky130_fd_pr__pfet_01v8[gm]*@m.xpre48.xm6.msky130_fd_pr__pfet_01v8[gm]/(gn*gp)
let preamp_loop_gain_max = vecmax(loop_gain)

* preamplifier offsets, INP where OUTP equals OUTN
dc vin 1.02 1.10 0.0001
let pre_offset_mv = vector(preamps)
let unbalanced = 0
let k = 0
while k < preamps
  let n = k + 1
  let vbal = -1
  meas dc vbal when v(outp$&n)=v(outn$&n)
  if vbal < 0
    let unbalanced = unbalanced + 1
  end
  let pre_offset_mv[k] = 1000*(vbal - 1.06)
  let k = k + 1
end
let pre_gain = abs(deriv(v(outp1) - v(outn1)))
meas dc pre_gain_vth find pre_gain at=1.06

* room for six sigma of the offset in the reset conversion's margins
let offset_mean_mv = mean(pre_offset_mv)
let offset_sigma_mv = sqrt(mean((pre_offset_mv - offset_mean_mv)^2)*preamps/(preamps - 1))
let offset_max_mv = vecmax(abs(pre_offset_mv))
let offset_6sigma_mv = abs(offset_mean_mv) + 6*offset_sigma_mv
echo "preamplifier offsets (mV): $&pre_offset_mv"
echo "loop gains: $&loop_gain"
if unbalanced = 0
  echo "pre_gain_vth = $&pre_gain_vth"
  echo "offset_mean_mv = $&offset_mean_mv"
  echo "offset_sigma_mv = $&offset_sigma_mv"
  echo "offset_max_mv = $&offset_max_mv"
  echo "offset_6sigma_mv = $&offset_6sigma_mv"
  echo "preamp_loop_gain_max = $&preamp_loop_gain_max"
else
  echo "comparator_offset: $&unbalanced preamplifiers never balanced within 40 mV, so no figure"
end
.endc
.end
