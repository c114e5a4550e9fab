Logic lost after a second analysis
==================================

The first channel bench calibrated the pixel follower with a dc sweep and then ran the
transient. Icarus can't restart a simulation in the same ngspice session ("This VVP
simulation has already run and can not be reused"), so the logic was dead during the
transient and every code read 0. The follower gate is now set during the transient by a
replica column in a bench servo loop, and each bench runs one analysis.
