Setup margin beyond the resizer's reach
=======================================

A setup margin of 0.2 ns (SETUP_SLACK_MARGIN) was tried to keep the logic further from
its output budget. The repair after global routing could not bring vcm_return's paths
into up and dn (20 loads behind one buffer) past 0.1 ns of slack at slow, and kept
cycling between two solutions for more than three minutes.

The flow now takes a margin of 0.05 ns, which the repair reaches. The sign-off timing
with its 5 % derate then reads 0.032 ns at ss_n40C_1v60.
