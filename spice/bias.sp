* cascode nmos bias mirror

.subckt bias IBIAS VBN VBC VDDA VSSA

* reference branch, one unit of the preamp tail
* 4/0.5: wide and short, so its vgs sits 0.2 V under the mirror's and sets the mirror drain
xmc IBIAS VBC mid VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1/2: long for matching, vgs about 0.9 V
xmm mid VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate isolation
* Both gates sit at the IBIAS level. These carry no dc current and only give VBN and
* VBC their own nets, with the decoupling below as a low-pass against tail kickback.
xgn IBIAS VDDA VBN VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgc VBN VDDA VBC VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* decoupling
* 5/5: about 55 fF each
xdn VBN VSSA sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xdc VBC VSSA sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends bias
