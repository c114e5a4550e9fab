* top-plate sampling switches

.subckt sampler VIN VCM TOP TOPL SAMPLE VDDA VSSA

* gate inverter
* 2/0.15 and 1/0.15: about 0.1 ns into the pmos gates and the discharge pair
xminvp sampleb SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xminvn sampleb SAMPLE VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* late copy of SAMPLE
* 0.42/1: about 1 ns over two stages
xmdly1p samplem SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmdly1n samplem SAMPLE VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmdly2p samplel samplem VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmdly2n samplel samplem VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bottom-plate release, nand of SAMPLE and its late copy
* The bottom plate is held at ground until the gate is up and grounded again at once when
* SAMPLE falls. Released together, the charge that the gate takes pushed it below ground.
* 1/0.15: drives the 2 um pull-down in about 0.1 ns
xmrelpa release SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrelpb release samplel VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrelna release SAMPLE relmid VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrelnb relmid samplel VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost capacitor, precharged to VDDA while open
* 5 um square: 54 fF against about 21 fF on the boosted gate. At 6 um the gate reached
* 2.0 V over TOP fast and hot with the capacitors high, past the 1.95 V rating.
xcboost capt capb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* 1/0.15: recharges the capacitor in a few ns of the 400 ns hold
xmchg capt boost VDDA capt sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2/0.15: holds the bottom plate within 20 mV of ground against the SAMPLE edges
xmbot capb release VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* boost path onto the gate
* 0.42/0.15: the gate rises over about 1 ns, so TOP can follow VIN before it is fully up
xmtop boost pgate capt capt sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 1/0.15: the bottom plate follows VIN with the gate
xmin capb boost VIN capb sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.42/0.15: minimum, the pmos gate carries only its own few fF
xmpg pgate boost capb capb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpgon pgate SAMPLE capb VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The pull-up is released by the late copy, so it still holds pgate while the SAMPLE edge
* couples into it. Driven from SAMPLE, pgate rose 60 mV past VDDA at ff_hot.
xmpgoff pgate samplel VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gate discharge through a cascode
* 1/0.15 cascode over a 0.42/0.15 switch: the weak switch keeps mid near VDDA less a
* threshold while the gate is still boosted
xmcas boost VDDA mid capb sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff mid sampleb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input gate to TOP
* The nmos devices on the boosted gate sit in a p-well over deep n-well tied to the bottom
* plate, so gate to bulk never exceeds the capacitor's charge.
* 1.5/0.15 nmos: 0.66 kohm at ss_cold, 1.6 fF on TOP with the pmos
* 0.42/0.15 pmos: keeps a transmission gate at little injection
xmtn TOP boost VIN capb sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmtp TOP sampleb VIN VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* TOPL held at VCM
* 8/0.15: VCM sits in the dead band of the pair at ss_cold, where 4 um gave 24 kohm and
* left about 1 LSB of the reversal's kick on TOPL after an 80 ns window
xmln TOPL SAMPLE VCM VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmlp TOPL sampleb VCM VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends sampler
