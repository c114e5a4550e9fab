* strongarm latch with nand set-reset output

.subckt latch INP INN CLK Q QB DONE VDDA VSSA

* clocked tail
* 16/0.15: as wide as one input device, so the pair keeps most of the headroom
xm0 tail CLK VSSA VSSA sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* input pair
* 16/0.15: the inputs sit near 0.65 V at ss_cold, so the pair must be wide to conduct.
* Each doubling from 4/0.15 halves the pair's noise density at the start of evaluation
* (model characterisation), 2.93e-18 against 5.86e-18 V^2/Hz at ff_hot for 8/0.15.
* With the present preamplifier 0.4 mV resolves in 2.64 ns at ss_cold (schematic,
* comparator bench).
xm1 dp INP tail VSSA sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2 dn INN tail VSSA sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* cross-coupled pair, xp falls when INP wins
* 0.84/0.15: about 5 fF a node, regenerates in tens of ps
xm3 xp xn dp VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm4 xn xp dn VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm5 xp xn VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm6 xn xp VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reset while CLK is low
* 0.42/0.15: minimum, recharges each node within 1 ns
xr1 xp CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2 xn CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr3 dp CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr4 dn CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* buffers
* The nand inputs load xp and xn by an amount that follows the stored state, which
* biases the latch toward its last decision. Two inverters a side make the load equal.
* 0.42/0.15: minimum, 1 fF on xp and xn
xi1p xpb xp VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1n xpb xp VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2p sb xpb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2n sb xpb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi3p xnb xn VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi3n xnb xn VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi4p rb xnb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi4n rb xnb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set-reset stage, holds Q through the reset phase
* 0.42/0.15: minimum, Q drives only the logic input
xq1 Q sb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq2 Q QB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq3 Q sb qs VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq4 qs QB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1 QB rb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2 QB Q VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb3 QB rb qbs VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb4 qbs Q VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* decided, nand of the two set-reset inputs
* DONE rises once xp or xn has fallen past an inverter threshold, when the decision no
* longer hangs on the inputs, and falls as the latch resets. The analog top equalises
* the preamplifier from then on, so a large input can't drive its outputs apart.
* 0.42/0.15: minimum, one more gate on sb and rb, the same on both sides
xd1 DONE sb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2 DONE rb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd3 DONE sb dmid VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd4 dmid rb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends latch
