CI over its budget with the drawn comparator
============================================

The first clean-clone ``time .ci/run`` with the comparator and the sampler drawn (b55d44d,
8 cores) was green but took 210.9 CPU-minutes (user 208.3, system 2.6) and 40.4 minutes,
against 160. The decision-noise deck ran in twelve bench runs: the model at three corners
and three mismatch samples, the new decision bench at three corners, and the planted
preamp_pair_minimum fault, which reran the model's sndr row at three corners. Each run
took 500 to 780 s of CPU time there. The same model run alone took about 300 s, so the
four configurations, each started on every core, also cost CPU time by oversubscribing
the machine.

Three changes followed. The planted input-pair fault is judged by comparator_offset in
signoff/comparator.toml, which a 1/0.15 pair fails by far, instead of by the model's sndr.
The model runs its own decision deck with 100 decisions at each input at a corner and 40
in a mismatch sample, while the decision bench keeps 200 for the row (doc/model.rst gives
the reasons). scripts/run_signoff gives the drawn blocks' configurations a quarter of the
cores each and the channel's configuration every core.

The next clean-clone run (782da05, with one core for each drawn block's configuration)
took 127.5 CPU-minutes (user 125.7, system 1.8) and 27.4 minutes, green, with sndr 58.46,
58.39 and 58.39 dB where the first read 58.44, 58.37 and 58.38.
