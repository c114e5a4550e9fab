Latch decisions at the default truncation tolerance
===================================================

With the equaliser fixed, the model's memory deck still read 1.4 mV of memory at ff_hot,
more than at tt. The preamplifier's outputs at the latch's clock edge were in
proportion to the input (about 5.8 times, 6.3 mV for 1.25 mV), so the preamplifier had
recovered, yet the latch decided the other way. The latch at ff_hot regenerates in about
100 ps, and at the default truncation tolerance ngspice took 35 ps steps through it: xp
and xn crossed over between two steps. A latch driven alone from two sources decided
1 mV right.

The memory deck now sets ``option trtol=1``, which gave the same decisions as a run
with reltol 1e-4 as well at ff_hot and doubled the deck's time to about a minute. The
comparator_memory bench sets the same. The channel benches keep the settings that their
convergence run chose against a tighter run.
