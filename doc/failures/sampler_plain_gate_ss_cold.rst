Plain sampler gate at ss_cold
=============================

The plain transmission gate (3.3/0.15 NMOS, 5.25/0.15 PMOS) measured 58.2 kOhm at 1.0 V
at ss_cold, against 3.98 kOhm at tt. At 1.71 V and -20 C both devices are in weak
inversion near mid-rail, so the VSIG sample of the 0.1 V row at 1.1 V was 58 LSB short in
the channel bench. The same gate also put 5.32 fF on TOP at ss_cold, because cap high
raises its junction and overlap capacitance, and no transmission gate of those two
devices met both budgets there.

The NMOS gate is now boosted from a MIM capacitor, and the PMOS is cut to 0.42/0.15. The
sampler bench gives 0.66 kOhm and 1.56 fF at ss_cold (`signoff sim
signoff/daylight_sar.toml sampler --corner ss_cold`, schematic).
