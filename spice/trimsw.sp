* bridge trim switches

.subckt trimsw TRIM3 TRIM2 TRIM1 TRIM0 T3 T2 T1 T0 SAMPLE VCM VDDA VSSA

* sample complement
* minimum inverter: four nor inputs, and the edge only has to land within the sample
xmsp sampleb SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmsn sampleb SAMPLE VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xbit3 TRIM3 T3 sampleb VCM VDDA VSSA trimbit
xbit2 TRIM2 T2 sampleb VCM VDDA VSSA trimbit
xbit1 TRIM1 T1 sampleb VCM VDDA VSSA trimbit
xbit0 TRIM0 T0 sampleb VCM VDDA VSSA trimbit

.ends trimsw

* A selected far plate is grounded. An unselected one is precharged to VCM while
* SAMPLE is high and floats in conversion, so it follows TOPL and stays between the
* rails instead of drifting to ground and clamping on its own switch junction.
.subckt trimbit TRIM T SAMPLEB VCM VDDA VSSA

* ground switch
* 1/0.15: 2 kohm, under 0.2 ns on the 48 fF bit
xmg T TRIM VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge enable, nor of TRIM and SAMPLEB
* 0.84 series pfets: 2x the nmos to balance the nor
xmp1 norm TRIM VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmp2 enable SAMPLEB norm VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn1 enable TRIM VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn2 enable SAMPLEB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum inverter for the one precharge pfet gate
xmip enableb enable VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmin enableb enable VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* precharge gate to VCM
* minimum size: 80 ns to settle 48 fF, small junction on the floating plate
xmtn T enable VCM VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtp T enableb VCM VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends trimbit
