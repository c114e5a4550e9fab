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

* Loop gain from the ports, so that extracted netlists read it too: a small current into
* OUTP in the first AC run and into OUTN in the second. The product of the two ratios of
* far to near output is the loop gain, which reaches 1 exactly where the outputs latch.
vinjp injp 0 dc 0 ac 1
vinjn injn 0 dc 0 ac 0
ginjp1 0 outp1 injp 0 1u
ginjn1 0 outn1 injn 0 1u
ginjp2 0 outp2 injp 0 1u
ginjn2 0 outn2 injn 0 1u
ginjp3 0 outp3 injp 0 1u
ginjn3 0 outn3 injn 0 1u
ginjp4 0 outp4 injp 0 1u
ginjn4 0 outn4 injn 0 1u
ginjp5 0 outp5 injp 0 1u
ginjn5 0 outn5 injn 0 1u
ginjp6 0 outp6 injp 0 1u
ginjn6 0 outn6 injn 0 1u
ginjp7 0 outp7 injp 0 1u
ginjn7 0 outn7 injn 0 1u
ginjp8 0 outp8 injp 0 1u
ginjn8 0 outn8 injn 0 1u
ginjp9 0 outp9 injp 0 1u
ginjn9 0 outn9 injn 0 1u
ginjp10 0 outp10 injp 0 1u
ginjn10 0 outn10 injn 0 1u
ginjp11 0 outp11 injp 0 1u
ginjn11 0 outn11 injn 0 1u
ginjp12 0 outp12 injp 0 1u
ginjn12 0 outn12 injn 0 1u
ginjp13 0 outp13 injp 0 1u
ginjn13 0 outn13 injn 0 1u
ginjp14 0 outp14 injp 0 1u
ginjn14 0 outn14 injn 0 1u
ginjp15 0 outp15 injp 0 1u
ginjn15 0 outn15 injn 0 1u
ginjp16 0 outp16 injp 0 1u
ginjn16 0 outn16 injn 0 1u
ginjp17 0 outp17 injp 0 1u
ginjn17 0 outn17 injn 0 1u
ginjp18 0 outp18 injp 0 1u
ginjn18 0 outn18 injn 0 1u
ginjp19 0 outp19 injp 0 1u
ginjn19 0 outn19 injn 0 1u
ginjp20 0 outp20 injp 0 1u
ginjn20 0 outn20 injn 0 1u
ginjp21 0 outp21 injp 0 1u
ginjn21 0 outn21 injn 0 1u
ginjp22 0 outp22 injp 0 1u
ginjn22 0 outn22 injn 0 1u
ginjp23 0 outp23 injp 0 1u
ginjn23 0 outn23 injn 0 1u
ginjp24 0 outp24 injp 0 1u
ginjn24 0 outn24 injn 0 1u

* Latches alone, each its own draw, fed a differential ramp of 6 mV a clock period about
* the output level of a balanced preamplifier. The ramping preamplifiers' own level rises
* by up to 0.3 V away from balance, which at ff_hot moves the latch's threshold by tens
* of millivolts and made its decisions turn more than once.
xlevel vth vth outplevel outnlevel 0 vbn vbc vdda 0 preamp
vramp ramp 0 pwl(0 -0.06 20n -0.06 820n 0.06)
bcommon common 0 v=(v(outplevel)+v(outnlevel))/2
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
ac lin 1 1k 1k
let side_n = vector(preamps)
let k = 0
while k < preamps
  let n = k + 1
  let side_n[k] = -real(v(outn$&n)/v(outp$&n))
  let k = k + 1
end
set first_ac = $curplot
alter vinjp acmag = 0
alter vinjn acmag = 1
ac lin 1 1k 1k
let loop_gain = vector(preamps)
let k = 0
while k < preamps
  let n = k + 1
  let loop_gain[k] = {$first_ac}.side_n[k]*(-real(v(outp$&n)/v(outn$&n)))
  let k = k + 1
end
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
