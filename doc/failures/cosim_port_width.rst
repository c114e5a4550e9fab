Logic port wider than 32 bits
=============================

ngspice 45's Icarus interface (ivlng) mishandles a port wider than 32 bits: a 33-bit
output vector came back wrong or stalled the run. The wrapper therefore has one input
vector and two output vectors, the 22 analog controls and the 11 bits of code, listed in
one XSPICE port in that order.
