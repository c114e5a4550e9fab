* top-plate sampling switches

.subckt sampler VIN VCM TOP TOPL SAMPLE VDDA VSSA

* gate inverter
* 2/0.15 and 1/0.15: about 0.1 ns into 9 um of pmos gate
xminvp sampleb SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xminvn sampleb SAMPLE VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input gate to TOP
* 3.3/0.15 and 5.25/0.15: 4.0 kohm peak near 1 V and 5.0 fF on TOP at tt, the widest
* pair that meets both. A wider pmos share lowers R_on but bends the injection.
xmtn TOP SAMPLE VIN VSSA sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xmtp TOP sampleb VIN VDDA sky130_fd_pr__pfet_01v8 w=5.25 l=0.15 ad=1.5225 as=1.5225 pd=11.08 ps=11.08

* TOPL held at VCM
* 4/0.15: 2.8 kohm at VCM, 4 ns on TOPL at tt
xmln TOPL SAMPLE VCM VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlp TOPL sampleb VCM VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends sampler
