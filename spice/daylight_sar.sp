* daylight_sar analog top

.subckt daylight_sar VDDA VSSA VDDD VSSD VIN VREFP VCM VREFN VTH IBIAS CLK RST_N ROW_START
+ TRIM3 TRIM2 TRIM1 TRIM0
+ DCDS9 DCDS8 DCDS7 DCDS6 DCDS5 DCDS4 DCDS3 DCDS2 DCDS1 DCDS0 VALID

* logic
xlogic CLK RST_N ROW_START cmp sample_l eq_l
+ up9 up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 uph dnh
+ DCDS9 DCDS8 DCDS7 DCDS6 DCDS5 DCDS4 DCDS3 DCDS2 DCDS1 DCDS0 VALID VDDD VSSD sar_logic

* control buffers, non-inverting
* up and dn go straight to the switch drivers, whose own gates buffer them
xbufs sample_l sample VDDA VSSA bufstrong
* clock and reset into the analog domain
xbufclk CLK clk_a VDDA VSSA bufweak
xbufrst RST_N rst_a VDDA VSSA bufweak

* latch clock, held low while RST_N is low
xlclk clk_a rst_a latch_clkb VDDA VSSA nand2
xlclkinv latch_clkb latch_clk VDDA VSSA invstrong

* preamplifier equaliser, from the latch's decision through the plate's settling
xeqdrive clk_a eq_l done eq VDDA VSSA eqdrive

* sampler, array and switches
xsampler VIN VCM top topl sample VDDA VSSA sampler
xdac top topl b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bh t3 t2 t1 t0 VSSA cdac
xtrim TRIM3 TRIM2 TRIM1 TRIM0 t3 t2 t1 t0 sample VCM VDDA VSSA trimsw
* The logic sets conversion 1's MSB plate in the edge that opens the sampler, so the
* VREFN request is held back about 2 ns to keep the step out of the sampled charge.
xmsbdelay dn9 dn9_late VDDA VSSA risedelay
xsw9 up9 dn9_late b9 VREFP VCM VREFN VDDA VSSA refsw
xsw8 up8 dn8 b8 VREFP VCM VREFN VDDA VSSA refsw_mid
xsw7 up7 dn7 b7 VREFP VCM VREFN VDDA VSSA refsw_mid
xsw6 up6 dn6 b6 VREFP VCM VREFN VDDA VSSA refsw_small
xsw5 up5 dn5 b5 VREFP VCM VREFN VDDA VSSA refsw_small
xsw4 up4 dn4 b4 VREFP VCM VREFN VDDA VSSA refsw
xsw3 up3 dn3 b3 VREFP VCM VREFN VDDA VSSA refsw_mid
xsw2 up2 dn2 b2 VREFP VCM VREFN VDDA VSSA refsw_mid
xsw1 up1 dn1 b1 VREFP VCM VREFN VDDA VSSA refsw_small
xsw0 up0 dn0 b0 VREFP VCM VREFN VDDA VSSA refsw_small
xswh uph dnh bh VREFP VCM VREFN VDDA VSSA refsw_small

* comparator
xbias IBIAS vbn vbc VDDA VSSA bias
xtopsw top preamp_in VTH sample VDDA VSSA topswitch
xpreamp preamp_in VTH outp outn eq vbn vbc VDDA VSSA preamp
xlatch outp outn latch_clk cmp cmpb done VDDA VSSA latch
* wire to the logic
ccmp cmp VSSA 5f

.ends daylight_sar

* control gates of the top

* equaliser drive: EQ is high from the latch's DONE, or while the logic holds EQL high,
* and for a pulse after each falling CLK edge. The analog top, the comparator_memory bench
* and the model's memory deck all use this one cell.
.subckt eqdrive CLK EQL DONE EQ VDD VSS
* The preamplifier is equalised from the latch's decision until the plate of the
* decided bit has moved and settled after the falling CLK edge, so that neither the
* decided input nor the step can carry into the next decision. Left unequalised after
* a large input until the falling edge, one output ran up near VDDA, and the equaliser
* met the two near 1.0 V, where it barely conducts at ss_cold.
* Five stages end the pulse 10.7, 12.8 and 9.4 ns after the edge at tt, ss_cold and
* ff_hot (model memory deck). The plate starts to move after the logic's 1.4 to 2.9 ns,
* and three stages, 5.4 to 6.6 ns, left its settling to the preamplifier: 1.9 to 3.3 mV of
* memory after 350 mV. The last stage is the longest, because with five equal ones, 8.3 ns
* at ff_hot, the settling at the ff_hot_highrc crossing still reached the decision.
xdly1 CLK clkd1 VDD VSS invslow
xdly2 clkd1 clkd2 VDD VSS invslow
xdly3 clkd2 clkd3 VDD VSS invslow
xdly4 clkd3 clkd4 VDD VSS invslow
xdly5 clkd4 clkd5 VDD VSS invslower
xpulse CLK clkd5 eq_pulse VDD VSS nor2
xeqor eq_pulse EQL eqb VDD VSS nor2
xeqinv eqb eq_step VDD VSS invweak
xeqdone eq_step DONE eqdb VDD VSS nor2
xeqbuf eqdb EQ VDD VSS invweak
.ends eqdrive

.subckt risedelay A Y VDD VSS
* Y follows A down at once and up only after the slow chain has fallen. Two slow stages
* and a weak one move the MSB plate 2.1, 2.4 and 2.8 ns after SAMPLE falls at ff_hot, tt
* and ss_cold (channel msb_after_open_ns). The sampler's boosted gate is down within
* 0.15 ns, and a single slow stage gave 0.4 to 0.7 ns (a deck of the sampler, the array
* and the MSB switch alone, not kept).
xfast A ab VDD VSS invweak
xslow1 A late1 VDD VSS invslow
xslow2 late1 late2 VDD VSS invslow
xlast late2 ab_late VDD VSS invweak
xjoin ab ab_late Y VDD VSS nor2
.ends risedelay

.subckt invweak A Y VDD VSS
* 1/0.15 and 2/0.15: about 0.1 ns into the few fF of a gate input or a nand
xmp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends invweak

.subckt invstrong A Y VDD VSS
* 3/0.15 and 6/0.15: the latch clock and the sampler gates, about 30 fF each
xmp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends invstrong

.subckt invslower A Y VDD VSS
* 0.42/3 and 0.84/3: about 3 ns, the equaliser pulse's last stage
xmp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends invslower

.subckt invslow A Y VDD VSS
* 0.42/2 and 0.84/2: about 2 ns a stage, four of them and invslower set the equaliser pulse
xmp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends invslow

.subckt nand2 A B Y VDD VSS
* 1/0.15 stacked nfets against 1/0.15 pfets: the stack's pull-down about matches one pfet
xmpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmna Y A mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb mid B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends nand2

.subckt nor2 A B Y VDD VSS
* 2/0.15 stacked pfets against 0.5/0.15 nfets: even edges for the equaliser pulse
xmpa mid A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb Y B mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends nor2

.subckt bufweak A Y VDD VSS
* two small stages for the clock and reset into the analog domain
xfirst A mid VDD VSS invweak
xsecond mid Y VDD VSS invweak
.ends bufweak

.subckt bufstrong A Y VDD VSS
* a small stage into a 3/6 stage for the sampler's 9 um of switch gate
xfirst A mid VDD VSS invweak
xsecond mid Y VDD VSS invstrong
.ends bufstrong
