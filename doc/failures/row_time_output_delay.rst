Row time missed by the logic's output delay
===========================================

The first channel run at tt read a row time of 1.0001 us. VALID rises 980 ns after c0
and ROW_START was launched 1 ns after the falling edge before c0, so the whole margin
is that 1 ns less the logic's clock to output delay, and d_cosim's default output delay
of 1 ns used it up. The delay is now 0.5 ns, an estimate of the hardened logic's clock
to output delay at tt, which gives 0.9996 us. The hardened logic's own delay must stay
under about 0.9 ns for the row time to hold.
