Comparator offset on the extracted views
========================================

With preamp, latch and bias drawn, the comparator_offset rows of signoff/comparator.toml
read no value: the bench takes the loop gain from the operating point of xm1 to xm6 by
their schematic names, and the extracted netlist numbers its devices afresh. A copy of the
bench with the extracted names in those probes gave a 6-sigma offset of 40.50 and
45.16 mV at tt, 39.24 and 44.16 mV at ss_cold and 35.52 and 46.84 mV at ff_hot for
samples 1 and 2, against 36.28 mV at worst on the schematic (signoff sim of the copy on
the extracted views, and of the bench with --schematic). The largest offset drawn was
23.41 mV and the loop gain 0.73 at most, both within their limits.

The layout does not make the comparator worse. Over eight samples at tt the extracted views
give 16.4 to 45.2 mV, 29.0 mV on average, and the schematic 21.6 to 40.2 mV, 31.8 mV on
average (the same runs with --samples 8). The schematic also misses the row at sample 5.
The extracted netlist holds other devices, so each sample draws other values than the
schematic does. The figure is six times a sigma estimated from 24 preamplifiers, and that
estimate alone varies by about 15 %, which is more than the 3.7 mV of margin the schematic
showed with two samples.

The bench now takes the loop gain from the preamplifier's ports. A small AC current is
driven into OUTP and then into OUTN, and the product of the two ratios of far to near
output is the loop gain, which reaches 1 where the outputs would latch. On the schematic
it read 1.0 to 1.2 % below the device probes at the largest value of every sample and corner
(0.776 against 0.785 at worst), and it reads the same on the extracted views. The offset
margin is taken up in preamp_offset_margin.rst.
