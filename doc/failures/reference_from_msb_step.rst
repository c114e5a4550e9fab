References set from an MSB step
===============================

With the quieter preamplifier and the extracted array, the MSB step near VTH gave alpha
0.942 at tt, yet every code read 1.8 % high (dV 0.75 V read 977 and 975, gain_e2e
1.018 with the references at VCM +/- 0.4 V/0.9713). The transfer's gain is the chord of
TOP's charge between VSIG and VRST, and the 16/0.5 input pair holds far more charge at
a VSIG or VRST of 1.1 to 1.4 V, in strong inversion, than near VTH, where the MSB step is
taken. The references are now set from the channel bench's end-to-end gain at tt, the
codes of dV 0.1 and 0.75 V at both reset levels, and the bench prints that gain at
every corner.
