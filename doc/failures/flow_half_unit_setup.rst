Setup slack lost with the half unit's outputs
============================================

Once the logic routed with uph and dnh, the sign-off timing of ``flow/harden`` read a
setup slack of -0.017 ns at ss_n40C_1v60. The worst path runs from the vcm_return
flip-flop through one buf_4 into 22 plate outputs (20 before), and up[7] arrived
2.917 ns after the rising edge against a budget of 2.9 ns. The repair had aimed at
0.05 ns (SETUP_SLACK_MARGIN) and stopped short of it.

Two trials were run through the stock flow. With vcm_return registered twice, once for
the up outputs and once for the dn outputs, the slack was 0.009 ns. A repair margin of
0.15 ns reached 0.077 ns, while 0.2 ns gave about the same slack and took the repair
after global routing three times as long. flow/config.mk now sets 0.15 ns.
