Preamplifier offset margin
==========================

The comparator_offset row held its 40 mV limit with little room. On the schematic the
6-sigma offset read up to 36.3 mV over two samples a corner, with a sigma of 3.5 to
5.7 mV, and on the extracted views 40.5 and 45.2 mV at tt, against the 3 to 5 mV sigma
that a VTH margin of more than 8 sigma allows. Over eight samples at tt a single estimate
varied from 16.4 to 45.2 mV, so two samples could fail by chance alone (signoff sim of
comparator_offset on signoff/comparator.toml, with and without --schematic).

The loads set most of the offset. With the kit's matching constants (3.4 mV um for the
nfet, 5.9 mV um for the pfet) and each device's gm at the schematic's operating point at
VTH, the 23/0.35 pair gives 1.7 mV sigma at the input and the 2.8/0.2 diodes and 2.4/0.2
cross-coupled loads 4.4 mV together, because each load's threshold error turns into
current through a gm about a third of the pair's. The tail is common to both sides, and
the latch adds 0.3 mV.

Scaling the loads to 5.6/0.4 and 4.8/0.4 halved their share, but the longer pfet has a
higher threshold, so the outputs at VTH fell from 0.65 to 0.55 V at ss_cold and the latch
gave no decision there (comparator bench, schematic). A single wide finger of 8.4/0.3,
which the model takes from a wider bin, sat at 0.62 V. Fingers of 2.8 um at 0.3 length
keep the level at 0.66 V, so the diodes are now 11.2/0.3 and the cross-coupled loads
9.6/0.3, four fingers each, written with nf=4 in the schematic so that the model takes the
fingers' bin. Their share falls to 2.4 mV.

After the change, with two samples a corner (the same runs, extracted views after the
equaliser balancing of preamp_equaliser_coupling.rst):

========================== ============ ============ ============ =======
Figure                     tt           ss_cold      ff_hot       Limit
========================== ============ ============ ============ =======
6-sigma offset, extracted  17.7, 17.5   18.3, 17.7   17.6, 17.4   40 mV
6-sigma offset, schematic  22.4, 14.9   23.2, 15.5   22.2, 14.9   40 mV
Offset sigma, extracted    2.92, 2.76   2.98, 2.83   2.93, 2.73
Largest offset, extracted  6.8, 6.9     6.8, 6.9     7.2, 7.0     40 mV
Loop gain, extracted       0.80, 0.80   0.81, 0.80   0.78, 0.79   1
========================== ============ ============ ============ =======

The longer loads have less output conductance. The preamplifier gain rose from 14.3 to
15.2 to between 15.9 and 16.3 (comparator bench, extracted views), and the loop gain on
the schematic from 0.785 to 0.836 at most.
