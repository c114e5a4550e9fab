Coincident noise breakpoints
============================

The first decision-noise deck gave the preamplifier's sources a 0.5 ns step and the
latch's a 25 ps step, both from time zero. The transient stopped at 0.5 ns with
"Timestep too small" on a noise source's branch. Each trrandom source sets a breakpoint
at every multiple of its own step, and the two series met at 0.5 ns as two floating-point
values a few ulp apart, which ngspice tried to resolve with a step of 1e-21 s.

The latch's sources now start 7 ps late, off every other source's series and off the
clock's corners. The preamplifier's 2 ns series and the latch draw of the decision deck,
which changes 5 ns after each falling edge, do not meet either.

A 5 ns step stopped both the one-cell decision deck and the source check deck at 10 ns,
twice the step, with the same error, and the check deck stopped at 8 ns with a 4 ns step
when its transient was given a 0.5 ns print step. With a 20 ps print step, as the decision
deck has, the check deck ran through 25 us at tt (development run, schematic). The decks
keep the 4 ns step and the 20 ps print step.

Later, eight latch sources that each drew once a cycle, 5 to 6.75 ns after the falling
edge, stopped the one-cell deck at 2.6065 us with "Timestep too small" (development run,
schematic, tt). TOP's waveform repeats every 200.5 ns, and its thirteenth repeat fell on
the 6.5 ns source's own series. The latch sources now draw on the preamplifier sources'
4 ns series, with the same step and delay, so their breakpoints are the same numbers and
add none.
