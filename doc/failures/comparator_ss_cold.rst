No decision at ss_cold
======================

With long-channel PMOS diode loads the preamplifier outputs sat at 0.49 V at ss_cold, which
turned off the latch's NMOS input pair, so Q never moved. The comparator bench still
read 0.01 ns because Q was already high from before. The loads are now 1.5/0.15 PMOS
diodes with 1.1/0.15 cross-coupled PMOS for gain (outputs at 0.75 V at ss_cold), the
latch pair is 2/0.15, and the bench adds 1000 ns to t_resolve_ns when the first decision
is wrong or Q is already at its final level before the edge.
