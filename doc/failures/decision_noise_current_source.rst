Load noise currents that never changed
======================================

The source check of the decision deck, the preamplifier unclocked with the deck's
seeded sources for 25 us against its .noise, read 0.69 of the thermal power from 2 to
20 MHz at tt (schematic, model characterisation development run). The sizing was not
at fault: the pair's gate sources alone carry 0.74 of that band's .noise power, and
the loads' current sources carried nothing.

A trrandom source on a current source draws its first value and then holds it for the
whole run in ngspice-45, while the same source on a voltage source draws again every
step. A deck with one of each into 1 ohm showed it plainly: the voltage source had a
variance of 0.99 with a spectrum within 4 % of 2 sigma^2 step sinc^2, the current source
a variance of zero (a short test deck).

The loads' noise now comes from seeded voltage sources through a transconductance of
1 S, in the decision deck and in the check. The check then read 1.01 at tt.
