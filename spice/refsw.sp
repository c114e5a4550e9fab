* three-level bottom-plate switches, one size for each group of plates

* 16-unit plates (bits 9 and 4)

.subckt refsw UP DN B VREFP VCM VREFN VDDA VSSA

* VREFP request
* 2/0.15 pull-up turns the 20 um switch off fast
xmpup pgate UP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/0.15 stack pulls the gate down at once when pclear rises
xmpdown1 pgate UP pstack VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpdown2 pstack pclear VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VREFP clearance from the VCM nfet and VREFN gates
* 0.42/1.2 pull-up: its slow rise is the gap ahead of VREFP, 0.38 ns at ff_hot (refsw bench,
* schematic). It is fed from ngateb, not VDDA,
* so it is off and the nor draws no current while VREFN is on.
xmpclearp pclear mgate ngateb VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum pull-downs, pclear drops as soon as either gate rises
xmpclearm pclear mgate VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpclearn pclear ngate VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VREFN gate
* minimum stack. It ends on mgate, so VREFN is not requested before the VCM nfet is off.
xmnup ngateb DN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmndown1 ngateb DN nstack VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmndown2 nstack pgate mgate VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42/0.4 pull-up: its slow rise is the gap ahead of VREFN, 0.36 ns at ff_hot
xmnbufp ngate ngateb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.6/0.15 turns the 6 um switch off fast
xmnbufn ngate ngateb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* 0.42/1.2 pull-up: nclear rises late, so the VCM pfet waits for VREFN to be off. Longer would
* load ngate and slow the VREFN switch.
xmnclearp nclear ngate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnclearn nclear ngate VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VCM gates
* The request is drawn from pgate, not VDDA, so it cannot rise before the VREFP switch is off.
* 0.42/0.2 trades the gap after VREFP (0.35 ns at ff_hot) against the return to VCM at ss_cold.
xmmup1 mstack UP pgate VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmup2 mrequest DN mstack VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum pull-downs drop the request at once
xmmdown1 mrequest UP VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmdown2 mrequest DN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2/0.15 and a 1.5/0.15 stack for the 16 um pfet
xmmgatebp mgateb mrequest VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmmgatebn1 mgateb mrequest mgatestack VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmmgatebn2 mgatestack nclear VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 8/4 buffer for the 40 um nfet
xmmbufp mgate mgateb VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmmbufn mgate mgateb VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* plate switches
* 20/0.15: 16 units at cap high settle in 4.4 ns at ss_cold (refsw bench, schematic)
xmswp B pgate VREFP VDDA sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 6/0.15: 1.2 V of gate drive at VREFN, 3.6 ns at ss_cold
xmswn B ngate VREFN VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 40/0.15 and 16/0.15 VCM pair, each device with its body on VCM while the pair is on.
* VCM sits in the dead band of the pair at ss_cold: with the bodies on the rails, 1 mV across
* gives 3.5 uS per um of nfet and 1.8 of pfet, and the plates held at VCM returned too slowly
* after another plate's step. With the body on VCM the threshold drops and they give 54 and
* 14 uS per um (operating point of one device at ss_cold), and a plate returns from VREFP to
* VCM in 3.1 ns there (refsw bench, schematic). The nfet sits in a p-well over deep n-well.
xmswmn B mgate VCM pw sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmswmp B mgateb VCM nw sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* body switches: the wells follow the pair, on VCM while it is on and on the rails while
* it is off, so a plate at VREFP or VREFN never forward-biases a junction of the pair
* 2/0.3 to VCM: 0.3 um keeps their off leakage from VCM to the rails at 33 pA at ff_hot
* for the three sizes (22 nA at 0.15 um)
xmbnon pw mgate VCM pw sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbpon nw mgateb VCM nw sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum to the rails: they only hold the wells
xmbnoff pw mgateb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbpoff nw mgate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends refsw

* 8- and 4-unit plates (bits 8, 7, 3 and 2)

.subckt refsw_mid UP DN B VREFP VCM VREFN VDDA VSSA

* VREFP request
* 2/0.15 pull-up: a fast pgate lets the longer VCM request keep 0.32 ns of gap at ff_hot
* without slowing the return to VCM
xmpup pgate UP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1/0.15 stack for the 10 um switch
xmpdown1 pgate UP pstack VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdown2 pstack pclear VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VREFP clearance
* 0.42/1.5: the lighter gates of this size need a slower pclear for the same gap
xmpclearp pclear mgate ngateb VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpclearm pclear mgate VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpclearn pclear ngate VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VREFN gate
xmnup ngateb DN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmndown1 ngateb DN nstack VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmndown2 nstack pgate mgate VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42/0.5 pull-up sets the gap ahead of VREFN
xmnbufp ngate ngateb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnbufn ngate ngateb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42/1.5 pull-up holds the VCM pfet until VREFN is off
xmnclearp nclear ngate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnclearn nclear ngate VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VCM gates
* 0.42/0.28 request from pgate, as on the 16-unit switch
xmmup1 mstack UP pgate VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.28 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmup2 mrequest DN mstack VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.28 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmdown1 mrequest UP VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmdown2 mrequest DN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1/0.15 and a 0.7/0.15 stack for the 8 um pfet
xmmgatebp mgateb mrequest VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmmgatebn1 mgateb mrequest mgatestack VSSA sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmmgatebn2 mgatestack nclear VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
* 4/2 buffer for the 20 um nfet
xmmbufp mgate mgateb VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmmbufn mgate mgateb VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* plate switches
* 10/0.15 and 3/0.15: 8 units at cap high in 4.4 and 3.6 ns at ss_cold
xmswp B pgate VREFP VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmswn B ngate VREFN VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 20/0.15 and 8/0.15: half the 16-unit VCM pair, bodies switched as there
xmswmn B mgate VCM pw sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmswmp B mgateb VCM nw sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* body switches: the wells follow the pair, on VCM while it is on and on the rails while
* it is off, so a plate at VREFP or VREFN never forward-biases a junction of the pair
* 1/0.3 to VCM: 0.3 um keeps their off leakage from VCM to the rails at 33 pA at ff_hot
* for the three sizes (22 nA at 0.15 um)
xmbnon pw mgate VCM pw sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbpon nw mgateb VCM nw sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum to the rails: they only hold the wells
xmbnoff pw mgateb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbpoff nw mgate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends refsw_mid

* 2- and 1-unit plates (bits 6, 5, 1 and 0)

.subckt refsw_small UP DN B VREFP VCM VREFN VDDA VSSA

* VREFP request
* minimum devices for the 3 um switch
xmpup pgate UP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpdown1 pgate UP pstack VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpdown2 pstack pclear VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VREFP clearance
* 0.42/1.8 pull-up for the same gap on lighter gates
xmpclearp pclear mgate ngateb VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpclearm pclear mgate VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpclearn pclear ngate VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VREFN gate
xmnup ngateb DN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmndown1 ngateb DN nstack VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmndown2 nstack pgate mgate VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42/0.6 pull-up sets the gap ahead of VREFN
xmnbufp ngate ngateb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnbufn ngate ngateb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42/2 pull-up holds the VCM pfet until VREFN is off
xmnclearp nclear ngate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnclearn nclear ngate VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VCM gates
* 0.42/0.4 request from pgate: the light VCM gates need the longer delay
xmmup1 mstack UP pgate VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmup2 mrequest DN mstack VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmdown1 mrequest UP VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmdown2 mrequest DN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmgatebp mgateb mrequest VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmgatebn1 mgateb mrequest mgatestack VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmgatebn2 mgatestack nclear VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1/0.5 buffer for the 6 um nfet
xmmbufp mgate mgateb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmmbufn mgate mgateb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* plate switches
* 3/0.15: 2 units in 4.1 ns at ss_cold
xmswp B pgate VREFP VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 1/0.15: 3.6 ns at ss_cold
xmswn B ngate VREFN VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 6/0.15 and 3/0.15: twice the 16-unit path for each unit, because the 2-unit plate held the
* reversed return back at ss_cold with half that; bodies switched as on the 16-unit pair
xmswmn B mgate VCM pw sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmswmp B mgateb VCM nw sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* body switches: the wells follow the pair, on VCM while it is on and on the rails while
* it is off, so a plate at VREFP or VREFN never forward-biases a junction of the pair
* 0.5/0.3 to VCM: 0.3 um keeps their off leakage from VCM to the rails at 33 pA at ff_hot
* for the three sizes (22 nA at 0.15 um)
xmbnon pw mgate VCM pw sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbpon nw mgateb VCM nw sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum to the rails: they only hold the wells
xmbnoff pw mgateb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbpoff nw mgate VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends refsw_small
