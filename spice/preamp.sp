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
* 11.2/0.3 in four fingers: the loads set most of the offset, and six times the gate area
* of the former 2.8/0.2 brought 6 sigma from 36.3 to 23.2 mV at worst on the schematic, and
* to 18.3 mV on the extracted views (comparator_offset bench, two samples a corner). Keep
* nf=4, so that the model takes the bin of the drawn 2.8 um fingers. As one wide finger,
* or at 0.4 length, the loads take a higher threshold, and the outputs at VTH fall from
* 0.66 V to between 0.55 and 0.62 V at ss_cold (schematic operating point). At 0.55 V the
* latch gave no decision in the comparator bench.
xm3 OUTN OUTN VDDA VDDA sky130_fd_pr__pfet_01v8 w=11.2 l=0.3 nf=4 ad=1.624 as=2.436 pd=12.36 ps=18.54
xm4 OUTP OUTP VDDA VDDA sky130_fd_pr__pfet_01v8 w=11.2 l=0.3 nf=4 ad=1.624 as=2.436 pd=12.36 ps=18.54

* cross-coupled loads
* 9.6/0.3 against the 11.2/0.3 diodes, in fingers of the same length: the same level and
* load noise, with a gain of 15.9 to 16.3 (extracted views, comparator bench) and an output
* time constant well beyond the 10.8 ns between the equaliser's release and the latch's
* edge. Within that window the outputs integrate, which gives the least noise for it and
* more gain at the edge. The loop gain is at most 0.84 on the schematic and 0.81 on the
* extracted views over the mismatch samples (comparator_offset bench, two samples a corner).
xm5 OUTN OUTP VDDA VDDA sky130_fd_pr__pfet_01v8 w=9.6 l=0.3 nf=4 ad=1.392 as=2.088 pd=10.76 ps=16.14
xm6 OUTP OUTN VDDA VDDA sky130_fd_pr__pfet_01v8 w=9.6 l=0.3 nf=4 ad=1.392 as=2.088 pd=10.76 ps=16.14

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
* widens the noise band of preamp_noise, which reads 84.4 uV at ff_hot against 120
* (extracted views, comparator_noise bench).
xcp OUTP VSSA sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcn OUTN VSSA sky130_fd_pr__cap_mim_m3_1 w=14 l=14

.ends preamp

