Bench servo settling with the follower cut off
==============================================

The replica servo that sets the pixel follower's gate was first an unbounded voltage
source with a gain of 1e5. In the channel bench at 35 MHz its operating point put the
gate at about 125 kV, where the follower model gives no current, so the column sat at
0 V and every row read 1023. The loop output is now bounded to 0 to 3 V by a tanh and
the operating point is given a starting guess near the first row's level.
