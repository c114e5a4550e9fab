Sampler wider than the column
=============================

The drawn sampler that met every row on its extracted view was 21.85 um wide against the
20 um column, with its left edge at x = -2.0. Moving the TOP pmos into the left side of
the deep n-well's ring had widened that side to 3.43 um, and the ring and the sampleb
trunk beside it ran 2 um past the left edge of the logic rows.

The boosted row, its ring and its deep n-well were moved 2 um to the right, so the ring's
outer edge is at x = 0 and the sampleb trunk runs inside it at x = 0.3. The capacitor
moved 1.45 um and overlaps the outer edge of the ring's n-well by 0.25 um, while its top
plate still leaves at x = 14.03. Moving the devices alone lengthened the boosted gate's
track in the signal channel by 2 um. The gate gained 0.4 fF, the boost peak fell by 9 mV,
ron_kohm_max rose to 1.104, 1.276 and 0.916 kOhm at tt, ss_cold and ff_hot, and
boost_vmax_v rose to 1.9325 V at ff_hot. The trunks of pgate, the grounded tracks, mid,
VDDA and the gate were then moved 2 um with the devices, which keeps their channel tracks
as short as before and shortens their tracks in the logic channels. The gate now carries
1.0 fF less wiring than in the wider layout.

The block is 19.91 um wide. The TOP strap and everything around it moved as one, so TOP
carries the same 1.02 fF of wiring, now at x 1.74 to 4.45. The figures below are from
`signoff sim signoff/sampler.toml sampler` on the extracted views, before and after.

=======  ========  ==========  ==============  ============  ================  =========
Corner   Width     ron (kOhm)  boost_vmax (V)  inj gain (%)  inj nonlin (LSB)  ctop (fF)
=======  ========  ==========  ==============  ============  ================  =========
tt       21.85 um  1.079       1.8444          0.067         0.013             2.47
tt       19.91 um  1.023       1.8424          0.068         0.014             2.47
ss_cold  21.85 um  1.236       1.7544          0.081         0.055             2.58
ss_cold  19.91 um  1.149       1.7522          0.080         0.054             2.58
ff_hot   21.85 um  0.910       1.9315          0.053         0.062             2.35
ff_hot   19.91 um  0.893       1.9307          0.055         0.048             2.35
=======  ========  ==========  ==============  ============  ================  =========

The injection gain follows the boost and is 0.002 % higher at ff_hot, where the first,
weaker attempt gave 0.052 %.
