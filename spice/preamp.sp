* preamplifier ahead of the latch

.subckt preamp INP INN OUTP OUTN EQ VBN VBC VDDA VSSA

* input pair
* 23/0.35: near weak inversion at 15 uA a side, with the gate area of 16/0.5 so that
* flicker and offset stay as they were. At equal area the kit's thermal noise falls with
* length, 1.08e-16 against 1.29e-16 V^2/Hz a device at ff_hot, for 5 fF more chord
* charge on TOP at tt (35.5 against 30.3 fF, schematic, comparator_noise bench). The
* input switch keeps the gate charge off TOP while TOP samples.
xm1 OUTN INP tail VSSA sky130_fd_pr__nfet_01v8 w=23 l=0.35 ad=6.67 as=6.67 pd=46.58 ps=46.58
xm2 OUTP INN tail VSSA sky130_fd_pr__nfet_01v8 w=23 l=0.35 ad=6.67 as=6.67 pd=46.58 ps=46.58

* diode loads
* 2.8/0.2: the outputs sit near 0.65 V at ss_cold, where the latch input pair still
* conducts. Longer loads cut their share of the offset but lower the outputs further.
xm3 OUTN OUTN VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.8 l=0.2 ad=0.812 as=0.812 pd=6.18 ps=6.18
xm4 OUTP OUTP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.8 l=0.2 ad=0.812 as=0.812 pd=6.18 ps=6.18

* cross-coupled loads
* 2.4/0.2 against the 2.8/0.2 diodes: the same width in all, so the same level and load
* noise, with a gain of 14 to 15 (comparator bench) and an output time constant near
* 20 ns at ff_hot (the characterisation's sources deck). Within the 10.8 ns between the
* equaliser's release and the latch's edge the outputs then integrate, which gives the
* least noise for that window and more gain at the edge. The loop gain is at most 0.79
* over the mismatch samples (comparator_offset bench, two samples a corner).
xm5 OUTN OUTP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.4 l=0.2 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm6 OUTP OUTN VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.4 l=0.2 ad=0.696 as=0.696 pd=5.38 ps=5.38

* tail, six units of the bias reference
* 4/0.5 cascode and 1/2 mirror, as in the bias, 30 uA
xc1 tail VBC mid VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc2 tail VBC mid VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc3 tail VBC mid VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc4 tail VBC mid VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc5 tail VBC mid VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc6 tail VBC mid VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1 mid VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2 mid VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3 mid VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt4 mid VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt5 mid VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt6 mid VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output equaliser
* 1/0.15 and 2/0.15: the inverter for the pfet gate, about 0.2 ns into 10 fF
xie eqb EQ VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip eqb EQ VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 6/0.15 pair: EQ rises once the latch has decided, so the pair carries the input pair's
* imbalance while a large input is still on, about 13 mV across it at tt, and clears
* that within the few ns after the falling edge at a common mode where the nfet
* conducts. 3/0.15 left 0.6 mV of memory after 350 mV at tt (model memory deck).
* Injection is balanced.
xen OUTP EQ OUTN VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xep OUTP eqb OUTN VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* bandwidth limit
* 14/14: about 400 fF a side. The outputs are equalised until 7 to 11 ns before the
* latch's edge, so the preamplifier's own noise at the edge is set by that window more
* than by this load, and a lighter load gives the latch more gain. A lighter load also
* widens the noise band of preamp_noise, which reads 92.6 uV at ff_hot against 120
* (schematic, comparator_noise bench).
xcp OUTP VSSA sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcn OUTN VSSA sky130_fd_pr__cap_mim_m3_1 w=14 l=14

.ends preamp

