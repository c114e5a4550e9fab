Equaliser drive coupled unequally to the outputs
================================================

With the longer loads drawn, comparator_memory read 100, 100 and 200 uV and
comparator_recovery 200 uV at tt, ss_cold and ff_hot, against 50 to 100 uV on the
schematic (signoff sim of comparator_memory on a copy of signoff/daylight_sar.toml). At
ff_hot the same figures came with only the preamplifier drawn, and 50 uV with only the
latch drawn.

The extracted preamplifier coupled EQ 0.39 fF to OUTN and 0.29 fF to OUTP, and eqb
0.36 fF to OUTP and 0.25 fF to OUTN. When the equaliser opens, EQ falls and eqb rises, and
both imbalances push OUTP above OUTN by a few tenths of a millivolt, which is some tens of
microvolts at the input. With these capacitors set to their mean in the extracted netlist
both figures returned to 50 uV at ff_hot. The OUTN line had grown longer over the EQ line
to reach the left cross-coupled load.

OUTN now runs on under the eqb riser, and a VDDA strip on metal2 lies between it and the EQ
line. EQ couples 0.279 and 0.276 fF and eqb 0.358 and 0.351 fF to OUTP and OUTN.
comparator_memory reads 50 uV at all three corners and comparator_recovery 100, 200 and
50 uV (the same bench and copy).
