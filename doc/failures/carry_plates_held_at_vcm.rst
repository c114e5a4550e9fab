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
   * - 9, standard-threshold VCM pair with its wells switched to VCM (clean-clone run of 6893c72, 43 rows)
     - 0.00
     - -0.15
     - +0.50
     - -0.05

At trim code 6 the carry's own step of about -0.3 LSB hid part of the error, so the
bench runs at code 9, which the model's trim search picks at ss_cold. There a nominal
column read +0.90 LSB, at the limit with nothing left for the array's mismatch. Four rows
at trim code 8 gave code 767 from about 767.9 to 769.9 LSB, two LSB wide.

In the same run of d8f75ad, codes 254 to 257 read 0.00, +0.05, +0.30 and 0.00 (ramp_256;
the same with the wells switched, clean-clone run of 6893c72),
and the model's column 0 without noise at trim code 9 gives -0.18 and +0.14 LSB for codes
767 and 768, and +0.15 and -0.18 for 255 and 256 (model bench at ss_cold). The
transistors' extra 0.2 to 0.35 LSB on codes 768 and 256 is the part of the return that
the model does not hold.

The linearity rows missed it because they are judged in the model, whose memory deck
steps TOP from a source with the plates on VCM sources, and the channel benches never
cross a carry at ss_cold.

A first fix made the VCM pair low threshold (nfet_01v8_lvt and pfet_01v8_lvt, the pfet
at 0.35 um, its least length), at the same widths. It met the rows, but the
specification builds the design from nfet_01v8, pfet_01v8 and cap_mim_m3_1 alone, and no
check read the device types; make devices now fails on any other kit device in spice/
or the layout scripts.

The fix: the VCM pair is nfet_01v8 and pfet_01v8 at 40/0.15 and 16/0.15 in the 16-unit
switch (scaled as before in the smaller two), and the body of each device is switched to
VCM while the pair conducts. The body effect then lowers both thresholds: with 1 mV across
at ss_cold the nfet gives 54 uS per um against 3.5 with its body on VSSA, and the pfet 14
against 1.8 with its body on VDDA (operating point of one device). Small switches put the
wells back on the rails while the pair is off, so a plate at VREFP or VREFN never
forward-biases a junction of the pair. The nfet sits in a p-well over deep n-well.

Figures of the fix (refsw and vcm_return benches, schematic, clean-clone run of 6893c72):

- The slowest plate returns to LSB/4 at VCM in 3.07 ns at ss_cold, against 2.8 ns with
  the low-threshold pair and 16.9 ns with the first pair.
- refsw_settling reads 2.89, 4.44 and 2.02 ns at tt, ss_cold and ff_hot.
- Break-before-make reads 0.41, 0.555 and 0.324 ns.
- vcm_return reads 2.54 ns at ss_cold.

Other choices were tried on the same benches (working tree on ecc83ec) and dropped:

- Three times the widths, bodies on the rails: 7.2 ns at ss_cold, over refsw_settling's
  5 ns.
- Bodies tied to VCM for good: as fast as the fix, but at ff_hot 0.86 uA ran from VCM
  through forward-biased drains into VREFN, for the bench's three switches.
- Well switches of 0.15 um length leaked 22 nA from VCM to the rails at ff_hot. At
  0.3 um they leak 33 pA.

A memory deck for the model with every plate on its own reference switch and TOP
floating, as in a conversion, was written and tried at ss_cold. It took 23 Newton
iterations a time point, 267 s for 0.4 us, so twelve model runs a CI run could not carry
it, and it is not used (pending row model_memory_switches).
