Memory deck read the offset of its one mismatch draw
=====================================================

With the equaliser fixed, the model at tt read 100 % linearity without mismatch and 0 %
with it. In the mismatch samples the memory deck's comparator had a mismatch draw of its
own, and the deck's figure, the smallest input of the other sign that is decided its own
way, took in that comparator's offset: -2.9 mV after every negative input and 0.12 mV
after every positive one. The model added it to each column's own offset draw, so every
column had a large one-sided memory and missing codes.

The memory deck now runs on a copy of the sign-off header with the kit's mismatch
switched off (``spice.nominal_header``), so it measures the comparator's dynamics; the
columns' offsets still come from the offset deck's 64 mismatched instances.
