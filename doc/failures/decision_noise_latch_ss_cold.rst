Latch noise deck at ss_cold, and the decision deck's time
=========================================================

The latch's own noise run clocks ten latches every 2 ns, each input held at the
preamplifier's output level behind 1 kohm and 600 fF. At tt and ff_hot it gave S-curves
of 0.37 and 0.51 mV at the latch's input (schematic, model characterisation). At ss_cold
every latch kept its first decision, at a 2 ns and at a 6 ns clock. There the inputs sit
at 0.65 V, and in 3 ns of evaluation dp fell from 1.71 to 0.55 V while xp and xn only
reached 1.3 to 1.5 V, so the latch integrates for nanoseconds and never regenerated
before the clock fell. Sources held for 20 ps over clock periods that long cost several
CPU-minutes.

The decision deck, ten comparators in the analog top's timing with 100 decisions each,
cost about 0.3 CPU-seconds a decision at tt with ``option trtol=1`` (270 time points a
cycle, half of them in the latch's regeneration and the equaliser's gates). The whole
model bench then ran past its 10-minute limit at tt.

The model therefore still takes the preamplifier's .noise after the two conversions'
cancellation of slow noise. The decks stay behind the characterisation's
``decision_noise_deck`` switch until the latch's sources follow its integration time at
each corner and the decision deck fits the model bench's time.
