* preamplifier input switch

.subckt topswitch TOP INP VTH SAMPLE VDDA VSSA

* The preamplifier input is held at VTH while TOP samples and joins TOP only after the
* sampler has opened. Its gate charge is far from linear over the 0.3 to 1.45 V that TOP
* samples (43 to 65 fF), and on TOP it bent the transfer by about 2 LSB. Joined at VTH it
* adds the same charge to both samples of a row, so the CDS difference drops it.

* late copy of SAMPLE
* 0.42/1.5 and 0.84/1.5: two slow stages, so the sampler is open before the preamplifier joins
xd1p sd1 SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd1n sd1 SAMPLE VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2p sd sd1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd2n sd sd1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* join, nor of SAMPLE and its late copy: off at once when SAMPLE rises, on late when it falls
* 1/0.15 stacked pfets against 0.42/0.15 nfets
xj1 jmid SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xj2 join sd jmid VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xj3 join SAMPLE VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xj4 join sd VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xj5 joinb join VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xj6 joinb join VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold, and of SAMPLE and its late copy: on late when SAMPLE rises, off at once when it falls
* 0.84/0.15 everywhere: the stacked nfets match one pfet, and the gates are a few fF
xh1 holdb SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xh2 holdb sd VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xh3 holdb SAMPLE hmid VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xh4 hmid sd VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xh5 hold holdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xh6 hold holdb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* TOP to the preamplifier
* 1/0.15 and 2/0.15: about 1.5 kohm from 0.63 to 1.45 V, 0.1 ns on the 70 fF input,
* and about 2 fF of junction on TOP
xmjn TOP join INP VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmjp TOP joinb INP VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VTH to the preamplifier
* 0.42/0.15 and 0.84/0.15: the input has 80 ns or more to settle
xmhn VTH hold INP VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmhp VTH holdb INP VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends topswitch
