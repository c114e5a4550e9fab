Boosted sampler gate beyond the device rating
=============================================

The first boosted gate had a 9 um square capacitor, a 1 um PMOS from the capacitor to
the gate, a 1 um switch under the discharge cascode, and its bottom-plate pull-down and
PMOS-gate pull-up both driven from SAMPLE. At ff_hot it put 2.35 V between the gate and
TOP at the start of a VRST window, with TOP still at 0.3 V and VIN at 1.4 V, and 2.08 V
across the cascode when the gate was discharged from 3.1 V. SAMPLE rising pushed the
bottom plate 0.12 V below ground, which took the cascode's gate to bulk to 2.01 V. With
those mended, the same edge still lifted the boost PMOS's gate 60 mV above VDDA, 1.95 V
from the grounded boosted gate. The 1.8 V devices are held to 1.95 V, the top of their
operating range, because the PDK's model files state no rating.

The capacitor is now 6 um square (1.5 V of boost at ff_hot), the boost PMOS is 0.42 um,
so the gate rises over about 1 ns and TOP follows VIN first, and the switch under the
cascode is 0.42 um, so the cascode's source stays near VDDA less a threshold while the
gate is still high. The bottom plate is released and the PMOS gate's pull-up turned off by
a copy of SAMPLE delayed about 1 ns. The worst pair is then 1.92 V at ff_hot (`signoff
sim signoff/daylight_sar.toml sampler --corner ff_hot`, schematic, boost_vmax_v).
