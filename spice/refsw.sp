* three-level bottom-plate switches, one size for each group of plates

* 16-unit plates (bits 9 and 4)

.subckt refsw UP DN B VREFP VCM VREFN VDDA VSSA

* idle request
* 1/0.15 series pfets against 0.42 nfets for an even nor
xmidlep1 idlestack UP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmidlep2 idle DN idlestack VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmidlen1 idle UP VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmidlen2 idle DN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VREFP gate
* 3/0.15 stack and 1.5/0.15 pull-ups for the 20 um switch
xmpgatep1 pgate UP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpgatep2 pgate moff VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpgatep3 pgate noff VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpgaten1 pgate UP pstack1 VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpgaten2 pstack1 moff pstack2 VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpgaten3 pstack2 noff VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* VREFN gate
* 1/0.15 stack into a 2/1 buffer for the 6 um switch
xmngatep1 ngateb DN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmngatep2 ngateb moff VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmngatep3 ngateb poff VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmngaten1 ngateb DN nstack1 VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmngaten2 nstack1 moff nstack2 VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmngaten3 nstack2 poff VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnbufp ngate ngateb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnbufn ngate ngateb VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VCM gates
* same nand as VREFP, 8/4 buffer for the 40 um nfet
xmmgatep1 mgateb idle VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmmgatep2 mgateb poff VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmmgatep3 mgateb noff VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmmgaten1 mgateb idle mstack1 VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmmgaten2 mstack1 poff mstack2 VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmmgaten3 mstack2 noff VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmmbufp mgate mgateb VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmmbufn mgate mgateb VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* off confirmation
* A path turns on only after both other paths have been off for this delay, which also
* holds when UP and DN swap on one edge at the reversal. Each delay starts from the last
* gate of its path to turn off.
* 0.84/0.5 and 0.42/0.5: 0.42 ns gap at ff_hot, 0.65 to 1.0 ns at ss_cold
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
* 20/0.15: 16 units at cap high settle in 4.6 ns at ss_cold
xmswp B pgate VREFP VDDA sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 6/0.15: 1.2 V of gate drive at VREFN, 3.1 ns at ss_cold
xmswn B ngate VREFN VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 40/0.15 nfet and 16/0.15 pfet. VCM is in the dead band of the pair at ss_cold, where
* the nfet carries the tail alone, so it is widened until the reversed array returns
* in 10 ns there (16.8 ns for the plate alone).
xmswmn B mgate VCM VSSA sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmswmp B mgateb VCM VDDA sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends refsw

* 8- and 4-unit plates (bits 8, 7, 3 and 2)

.subckt refsw_mid UP DN B VREFP VCM VREFN VDDA VSSA

* idle request
* same nor as the 16-unit switch
xmidlep1 idlestack UP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmidlep2 idle DN idlestack VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmidlen1 idle UP VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmidlen2 idle DN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VREFP gate
* 2/0.15 stack and 1/0.15 pull-ups for the 10 um switch
xmpgatep1 pgate UP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpgatep2 pgate moff VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpgatep3 pgate noff VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpgaten1 pgate UP pstack1 VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpgaten2 pstack1 moff pstack2 VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpgaten3 pstack2 noff VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VREFN gate
* 1/0.15 stack into a 1/0.5 buffer for the 3 um switch
xmngatep1 ngateb DN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmngatep2 ngateb moff VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmngatep3 ngateb poff VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmngaten1 ngateb DN nstack1 VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmngaten2 nstack1 moff nstack2 VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmngaten3 nstack2 poff VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnbufp ngate ngateb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnbufn ngate ngateb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* VCM gates
* same nand as VREFP, 4/2 buffer for the 20 um nfet
xmmgatep1 mgateb idle VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmmgatep2 mgateb poff VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmmgatep3 mgateb noff VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmmgaten1 mgateb idle mstack1 VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmmgaten2 mstack1 poff mstack2 VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmmgaten3 mstack2 noff VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmmbufp mgate mgateb VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmmbufn mgate mgateb VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* off confirmation
* 0.84/0.5 and 0.42/0.5: 0.38 ns gap at ff_hot, 0.57 to 0.89 ns at ss_cold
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
* 10/0.15: 8 units at cap high in 4.5 ns at ss_cold
xmswp B pgate VREFP VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 3/0.15: 3.2 ns at ss_cold
xmswn B ngate VREFN VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 20/0.15 and 8/0.15: half the 16-unit path, 16.9 ns for 8 units alone at ss_cold
xmswmn B mgate VCM VSSA sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmswmp B mgateb VCM VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends refsw_mid

* 2- and 1-unit plates (bits 6, 5, 1 and 0)

.subckt refsw_small UP DN B VREFP VCM VREFN VDDA VSSA

* idle request
* same nor as the 16-unit switch
xmidlep1 idlestack UP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmidlep2 idle DN idlestack VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmidlen1 idle UP VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmidlen2 idle DN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VREFP gate
* 0.84/0.15 pull-ups and 1/0.15 stack, the smallest even nand
xmpgatep1 pgate UP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpgatep2 pgate moff VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpgatep3 pgate noff VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpgaten1 pgate UP pstack1 VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpgaten2 pstack1 moff pstack2 VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpgaten3 pstack2 noff VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VREFN gate
* 0.84/0.42 buffer for the 1 um switch
xmngatep1 ngateb DN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmngatep2 ngateb moff VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmngatep3 ngateb poff VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmngaten1 ngateb DN nstack1 VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmngaten2 nstack1 moff nstack2 VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmngaten3 nstack2 poff VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnbufp ngate ngateb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnbufn ngate ngateb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VCM gates
* 1/0.5 buffer for the 6 um nfet
xmmgatep1 mgateb idle VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmmgatep2 mgateb poff VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmmgatep3 mgateb noff VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmmgaten1 mgateb idle mstack1 VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmmgaten2 mstack1 poff mstack2 VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmmgaten3 mstack2 noff VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmmbufp mgate mgateb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmmbufn mgate mgateb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* off confirmation
* 0.42/0.5 pull-ups slow the off edges, because the light gates of this size would
* otherwise shorten the gap: 0.38 ns at ff_hot, 0.63 to 1.0 ns at ss_cold
xmpdelay1p pdelay1 pgate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpdelay1n pdelay1 pgate VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpdelay2p poff pdelay1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpdelay2n poff pdelay1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmndelay1p ndelay1 ngate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmndelay1n ndelay1 ngate VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmndelay2p ndelay2 ndelay1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmndelay2n ndelay2 ndelay1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmndelay3p noff ndelay2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmndelay3n noff ndelay2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmdelay1p mdelay1 mgate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmdelay1n mdelay1 mgate VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmdelay2p mdelay2 mdelay1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmdelay2n mdelay2 mdelay1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmdelay3p moff mdelay2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmdelay3n moff mdelay2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* plate switches
* 3/0.15: 2 units in 4.3 ns at ss_cold
xmswp B pgate VREFP VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 1/0.15: 3.1 ns at ss_cold
xmswn B ngate VREFN VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 6/0.15 and 3/0.15: twice the 16-unit path for each unit, because the 2-unit plate
* held the reversed return back at ss_cold with half that
xmswmn B mgate VCM VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmswmp B mgateb VCM VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends refsw_small
