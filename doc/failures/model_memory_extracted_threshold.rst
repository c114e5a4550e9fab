Comparator threshold read as memory on the extracted comparator
===============================================================

With the first latch layout, extracted with the preamplifier and the bias, the model
bench at tt read lin_yield_pct 0 and missing_code_columns 16, with a worst DNL of
1.75 LSB, against 100 % and 0 on the schematic (``signoff sim`` of the model bench at tt
without mismatch samples). The memory deck gave -0.125 mV after every negative input,
the smallest step it tries, and 0.875 to 1.125 mV after every positive one, against
0.125 mV either way on the schematic. At ff_hot the same run read 0 % and 8 columns.
The preamplifier's offset from its operating point stayed at 0.00 mV at every corner.

That latch had an offset of its own from unequal wiring of xp and xn, so the comparator
decided about 1 mV below VTH without noise and without mismatch. The offset appears only
in a transient and not in the operating point. The memory deck took its inputs about
VTH, so the whole threshold was read as memory after positive inputs. The model applies
memory by the sign of the last input, so a shift that the two conversions would cancel
became a code-dependent error.

The characterisation now finds the comparator's threshold once at each corner, by
noiseless runs of the decision deck. The memory deck takes its inputs about VTH plus
that threshold, and every column's offset is centred on it, so the model's columns
decide where the drawn comparator does.

The latch has since been drawn mirrored. With the present layouts of preamp, latch and
bias the threshold is -94 uV at tt, ss_cold and ff_hot, the memory reads 0.125 mV either
way as on the schematic, and the model bench reads lin_yield_pct 100 and
missing_code_columns 0 at all three corners (``signoff sim`` of the model bench on
signoff/daylight_sar.toml with --samples 0, extracted views).
