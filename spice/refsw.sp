* three-level bottom-plate switch

.subckt refsw UP DN B VREFP VCM VREFN VDDA VSSA

* idle request
* 1/0.15 series pfets against 0.42 nfets for an even nor
xmidlep1 idlestack UP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmidlep2 idle DN idlestack VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmidlen1 idle UP VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmidlen2 idle DN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VREFP gate
* 3/0.15 stack pulls the 16 um switch gate down in 0.2 ns at tt
xmpgatep1 pgate UP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpgatep2 pgate moff VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpgatep3 pgate noff VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpgaten1 pgate UP pstack1 VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpgaten2 pstack1 moff pstack2 VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpgaten3 pstack2 noff VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* VREFN gate
* 1/0.15 stack into a 2/1 buffer for the 5 um switch
xmngatep1 ngateb DN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmngatep2 ngateb moff VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmngatep3 ngateb poff VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmngaten1 ngateb DN nstack1 VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmngaten2 nstack1 moff nstack2 VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmngaten3 nstack2 poff VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnbufp ngate ngateb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnbufn ngate ngateb VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VCM gates
* same nand as VREFP, buffer 3/1.5 for the 12 um nfet
xmmgatep1 mgateb idle VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmmgatep2 mgateb poff VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmmgatep3 mgateb noff VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmmgaten1 mgateb idle mstack1 VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmmgaten2 mstack1 poff mstack2 VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmmgaten3 mstack2 noff VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmmbufp mgate mgateb VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmmbufn mgate mgateb VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* off confirmation
* A path turns on only after both other paths have been off for this delay, which also
* holds when UP and DN swap on one edge at the reversal. Each delay starts from the last
* gate of its path to turn off.
* 0.84/0.5 and 0.42/0.5: 0.4 ns gap at ff_hot, 0.6 to 1.0 ns at ss_cold
xmpdelay1p pdelay1 pgate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpdelay1n pdelay1 pgate VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpdelay2p poff pdelay1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpdelay2n poff pdelay1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmndelay1p ndelay1 ngate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmndelay1n ndelay1 ngate VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmndelay2p ndelay2 ndelay1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmndelay2n ndelay2 ndelay1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmndelay3p noff ndelay2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmndelay3n noff ndelay2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmdelay1p mdelay1 mgate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmmdelay1n mdelay1 mgate VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmdelay2p mdelay2 mdelay1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmmdelay2n mdelay2 mdelay1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmdelay3p moff mdelay2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmmdelay3n moff mdelay2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* plate switches
* 16/0.15: 0.41 V step to 0.2 mV in 3.0 ns at tt, 4.1 ns at ss_cold
xmswp B pgate VREFP VDDA sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 5/0.15: 1.3 V of gate drive at VREFN, 2.3 ns at tt
xmswn B ngate VREFN VSSA sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 12/0.15 and 16/0.15: return to VCM in 3.7 ns at tt. VCM is in the dead band of the
* gate at ss_cold, where the return takes 36 ns.
xmswmn B mgate VCM VSSA sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmswmp B mgateb VCM VDDA sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends refsw
