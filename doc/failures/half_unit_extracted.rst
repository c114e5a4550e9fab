Half unit heavy on the extracted array
======================================

A half unit drawn as a 2.86 um square, which the capacitor model makes 0.50 of a unit at
tt, stepped 0.549, 0.529 and 0.524 LSB at tt, ss_cold and ff_hot at the best trim code
(cdac_carry, signoff sim signoff/cdac.toml at the three corners, extracted array).

Two things add to it. Magic finds 0.83 fF from BH to TOPL in wiring, mostly where the
TOPL strap crosses the half unit's plate beyond its smaller capacitor. The BH plate also
sits beside T0's far plate and couples 1.9 fF to it, and an unselected T0 floats, so part
of every BH step reaches TOPL through T0's capacitor. The step is about 0.03 LSB larger
at even trim codes than at odd ones for that reason, and tt's best code of 8 is even.

The half unit is now a 2.74 um square, 0.46 of a unit as drawn. The termination grew
from 1.1 to 1.35 um square to give TOPL back the 1.4 fF that this took away, so the best
codes stay 8, 9 and 5. The step is 0.511, 0.492 and 0.486 LSB at tt, ss_cold and ff_hot
(signoff run signoff/cdac.toml, extracted array).
