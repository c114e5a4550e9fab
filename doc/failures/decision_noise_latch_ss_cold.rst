Latch noise deck at ss_cold, and the decision deck's time
=========================================================

The latch's own noise run clocked ten latches every 2 ns, each input held at the
preamplifier's output level behind 1 kohm and 600 fF. At tt and ff_hot it gave S-curves
of 0.37 and 0.51 mV at the latch's input (schematic, model characterisation). At ss_cold
every latch kept its first decision, at a 2 ns and at a 6 ns clock. There the inputs sit
at 0.65 V, and in 3 ns of evaluation dp fell from 1.71 to 0.55 V while xp and xn only
reached 1.3 to 1.5 V, so the latch integrates for nanoseconds and never regenerated
before the clock fell. Sources held for 20 ps over clock periods that long cost several
CPU-minutes.

On the analog top's 40 ns clock the latch alone decides 1 mV in 0.305 ns at tt, 6.61 ns
at ss_cold and 0.18 ns at ff_hot from its clock's edge (development run of the characterisation, schematic).
The separate latch S-curve is gone. The decision deck now carries the latch input pair's
thermal noise itself, as a seeded source on one gate with twice the pair's gate-referred
density from .noise at the start of evaluation. It is drawn in eight windows of a sixth
of the time to decide from the clock's edge, so each integration, about a third of that
time, holds two or more draws, and it is zero for the rest of the cycle. Each window reads
its own source on the preamplifier's 4 ns series, so the windows add only their own
ramps as breakpoints.

With these sources and 1000 decisions the S-curve sigma at TOP is 104 uV at tt and
120 uV at ss_cold, and 114 and 127 uV with the flicker part after the two conversions'
cancellation added in quadrature as an estimate (schematic, a development run of the
model characterisation's decision_noise on the model bench's header and netlist). The
source check read 1.01 at both. A first run of these read no S-curve at all, because
TOP's waveform repeated every 200.5 ns and drifted by half a cycle over the run. It
now repeats from 0.5 ns, every 200 ns.

The deck costs about 0.24 CPU-seconds a decision at tt (336 time points a cycle, against
212 without the latch's noise and with the loads' noise absent), so the decision-noise
part takes about 4 to 4.5 CPU-minutes a corner with its sizing runs. A model run at a
corner then takes about 5.8 CPU-minutes, which the CI budget holds, so the model bench
runs the deck at every corner and in every mismatch sample, and the model takes its
figure in place of the preamplifier's .noise.
