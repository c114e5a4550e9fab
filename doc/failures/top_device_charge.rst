Preamplifier gate charge on TOP bent the transfer
=================================================

The first run of the column model at tt gave a worst end-point INL of 1.59 LSB in every
column, so 37.5 % of them met the linearity limit, and an SNDR of 49.7 dB. The channel
bench on transistors agreed. At a reset level of 1.1 V it read dV of 0.1, 0.4 and 0.75 V as
127, 514 and 960, but from 1.4 V it read 126, 509 and 960. The middle row sat 2.5 LSB off
the line through the ends, and on opposite sides for the two reset levels.

The cause was the preamplifier's input pair, which sat on TOP while TOP sampled. The model's
characterisation reads its gate charge against voltage, taken with eq high, as 43 to
65 fF of capacitance over 0.3 to 1.6 V. It peaks near 0.95 V, where the input device
turns on. A row's result is the chord of TOP's charge between VSIG and VRST. That chord
then depends on where the two levels fall against the peak.

The fix is a switch between TOP and the preamplifier input (topswitch). It holds the
input at VTH while the sampler is closed and joins it to TOP about 2 ns after the sampler
opens. The preamplifier then adds the same charge, its own at VTH, to both samples of a
row, and the CDS difference drops it. During a conversion its charge does not matter,
because every decision compares TOP against VTH itself. After the fix, the model gave a
worst INL of 0.82 LSB over 256 mismatched columns and an SNDR of 57.4 dB at tt. The
channel bench reads 127, 512 and 960 from both reset levels. The end-to-end gain fell by
2 %, and the references were set again from it (gain_ref 0.97431).
