Row time missed by the logic's output delay
===========================================

The first channel run at tt read a row time of 1.0001 us. VALID rose 980 ns after c0
and ROW_START was launched 1 ns after the falling edge before c0, so the whole margin
was that 1 ns less the logic's clock to output delay, and d_cosim's default output delay
of 1 ns used it up. A 0.5 ns delay at every corner then gave 0.9996 us, but the kit's
slow Liberty puts a negative-edge flop behind a clock buffer, with a buf_2 into 20 fF,
at 1.43 ns (ss_n40C_1v60), which would have read about 1.0005 us at ss_cold.

The row now runs one cycle earlier. The VRST window closes at the falling edge of c0,
conversion 2 ends at the falling edge of c23, and VALID comes 940 ns after c0, which
leaves about 40 ns. d_cosim takes the Liberty delay of each corner (0.70, 1.43 and
0.47 ns at tt, ss_cold and ff_hot), chosen by the logic supply.
