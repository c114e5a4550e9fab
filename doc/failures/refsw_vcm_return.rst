Slow return to VCM at ss_cold
=============================

The switch was first sized for the 16-unit plate and used for every bit. Its VCM path, a
12/0.15 nfet with a 16/0.15 pfet, took 36.5 ns to bring a lone 16-unit plate to LSB/4 at
ss_cold, because VCM sits in the dead band of the pair there. The nfet has 0.81 V of gate
drive against a threshold raised by 0.9 V of source bias, and the pfet conducts less
still, so both are in weak inversion for the last part of the move. The reversed array
took 21 ns to bring TOP to LSB/4 (vcm_return bench at ss_cold), against the 20 ns before
eq is released.

A boosted VCM gate was not taken, because a gate above 1.95 V would overstress the nfet's
gate to bulk, and at ff_hot the supply leaves only 60 mV for a boost. The nfet is widened
instead, to 40 um on the 16-unit plates and 20 um on the 8- and 4-unit plates. A first
cut with 1.5 um of nfet a unit on the largest plate of each size returned in 22 ns,
because the 2-unit plate lagged the rest and set TOP's tail, so the 2- and 1-unit plates
get 6 um, 3 um a unit. The reversed array now returns in 10 ns at ss_cold. A lone plate still
takes 17 ns to return, which the row schedule allows, since the return has a whole cycle
before the next decision.
