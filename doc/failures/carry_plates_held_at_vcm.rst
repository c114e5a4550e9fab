Wide code at a carry from the plates held at VCM
================================================

At ss_cold code 767 was too wide and code 768 nearly missing. DCDS 767/768 is conversion
2's MSB step followed by the decision of bit 8 with TOP close to VTH. The MSB step moves
TOP by about 194 mV, and the plates still at VCM follow it through their capacitors. They
then return through their VCM pairs, and TOP returns with them. VCM sits in the dead
band of a standard-threshold pair at ss_cold, where 40 um of nfet with 1 mV across it is
about 2.2 kOhm, so the return was still running when the equaliser released the
preamplifier about 7 ns before the latch edge. The preamplifier integrated its last part
and decided bit 8 as if TOP were about one LSB higher.

The ramp_768 bench shows it. Its code edges on a 0.05 LSB grid, whole channel at ss_cold,
VRST 1.25 V, gave these DNL figures for codes 766 to 769 (working tree on 1687666, schematic
reference switches, 29 to 40 rows a run):

.. list-table::
   :header-rows: 1

   * - Trim code
     - 766
     - 767
     - 768
     - 769
   * - 6, standard-threshold VCM pair
     - +0.05
     - +0.75
     - -0.70
     - 0.00
   * - 6, low-threshold VCM pair
     - +0.05
     - -0.25
     - +0.30
     - 0.00
   * - 9, standard-threshold VCM pair
     - -0.05
     - +0.90
     - -0.50
     - -0.05
   * - 9, low-threshold VCM pair (clean-clone run of d8f75ad)
     - -0.05
     - -0.10
     - +0.50
     - -0.05

At trim code 6 the carry's own step of about -0.3 LSB hid part of the error, so the
bench runs at code 9, which the model's trim search picks at ss_cold. There a nominal
column read +0.90 LSB, at the limit with nothing left for the array's mismatch. Four rows
at trim code 8 gave code 767 from about 767.9 to 769.9 LSB, two LSB wide.

In the same run of d8f75ad, codes 254 to 257 read 0.00, +0.05, +0.30 and 0.00 (ramp_256),
and the model's column 0 without noise at trim code 9 gives -0.18 and +0.14 LSB for codes
767 and 768, and +0.15 and -0.18 for 255 and 256 (model bench at ss_cold). The
transistors' extra 0.2 to 0.35 LSB on codes 768 and 256 is the part of the return that
the model does not hold.

The linearity rows missed it because they are judged in the model, whose memory deck
steps TOP from a source with the plates on VCM sources, and the channel benches never
cross a carry at ss_cold.

The VCM pair of every reference switch is now low threshold (nfet_01v8_lvt and
pfet_01v8_lvt, the pfet at 0.35 um, its least length), at the widths it had. It conducts
about eight times as much at VCM at ss_cold, and the slowest plate returns to LSB/4 in
2.8 ns there instead of 16.9 ns, so refsw_settling is met (refsw bench, schematic). The
break-before-make gap at ff_hot reads 0.324 ns against 0.319 ns before, because the
pair's gates still wait on the other paths' gates.

A memory deck for the model with every plate on its own reference switch and TOP
floating, as in a conversion, was written and tried at ss_cold. It took 23 Newton
iterations a time point, 267 s for 0.4 us, so twelve model runs a CI run could not carry
it, and it is not used (pending row model_memory_switches).
