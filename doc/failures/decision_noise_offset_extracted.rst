Decision noise S-curve out of reach on an extracted view
=======================================================

The decision bench (``scripts/model_bench decision``) was run at tt on a netlist that
imitates an extracted preamplifier and latch. Its devices were renumbered, the input pairs
were split into fingers with source and drain either way round, dummies were placed on
OUTN and on the latch's dn, and wiring capacitors were added. The device finding gave
every finger and no dummy, and the sources came within 1 % of the schematic's
(pair density 7.75e-17 against 7.70e-17 V^2/Hz). The decision deck then decided 1 at
all 1000 decisions, down to two steps (162 uV) below VTH, and the characterisation
stopped with "the inputs do not reach both sides of the S-curve". The imitation's
unequal output loads gave the comparator a threshold of -9.72 mV, found later by
noiseless runs of the same deck. No drawn comparator has shown a threshold that large.

The deck took its five inputs about VTH only, because the schematic is symmetric and
runs without mismatch. The characterisation now finds the comparator's threshold once at
each corner, by noiseless runs of the decision deck of 15 cycles with steps of 1 mV,
0.25 mV and 62.5 uV, the span moved by its width while every input is decided one way.
The noisy deck then runs once, centred on that threshold rounded to a whole input step,
and the S-curve's mean is reported from VTH. The search costs three short runs, 12 s of
ngspice time at tt and 22 s at ss_cold. On the schematic the threshold is 31 uV at every
corner, within half of the 76 to 92 uV input steps, so the noisy deck keeps its levels
at VTH and gives the figures it gave without the search (model bench with the array drawn, schematic
comparator, 109.3, 101.3 and 125.5 uV at tt, ss_cold and ff_hot, and decision bench
112.3 uV at tt).

The present layouts of preamp, latch and bias give a threshold of -94 uV at tt, ss_cold
and ff_hot. The decision bench reads 108.6, 97.3 and 118.1 uV there, with the noisy
S-curve's mean 98, 86 and 113 uV below VTH (``signoff sim`` of the decision bench on
signoff/comparator.toml and of the model bench on signoff/daylight_sar.toml at each
corner, extracted views). The centring is therefore needed only to keep the S-curve
symmetric.

The first of the short runs stopped with "Timestep too small" at its last time point,
640 ns, where the stop time met the noise sources' 4 ns breakpoints. The short runs now
stop 39 ns after their last cycle instead of 40 ns (stop_after in the deck).
