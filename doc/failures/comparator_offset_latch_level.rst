Latch offsets measured at a moving level
========================================

With the preamplifier's longer loads, comparator_offset gave no figure at ff_hot sample 2
on the extracted views: one of the twelve latches never turned to 1 after 70 ns, and
others read -51 mV, at the first edge measured (signoff sim of comparator_offset on
signoff/comparator.toml at tt, ss_cold and ff_hot). The schematic with the former loads
had also read -51 mV for some latches at ff_hot.

The latches took their common level from the first preamplifier, whose input ramps 40 mV
either side of VTH. Away from balance its outputs' mean rose from 1.09 V to 1.39 V at
ff_hot, and at that level the latch's threshold moves by tens of millivolts, so a latch
decided 1 at -46 mV, 0 from -34 to -16 mV and 1 again from -10 mV. The first edge with a
1 then says nothing about the offset at the level that the comparator decides at.

The latches now take their level from one more preamplifier with both inputs at VTH, which
stays at its balanced level throughout. In a rerun of the failing deck with that level,
every latch turned exactly once. At ff_hot the latch offsets on the extracted views now
read -15 to 45 mV at the latch, which the preamplifier's gain of about 30 over the
bench's ramp brings to 1.5 mV or less at the input (the same runs).
