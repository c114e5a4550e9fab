Boosted gate pulled below ground on the extracted sampler
=========================================================

The first drawn sampler ran the discharge node mid, the boosted gate and pgate on
neighbouring tracks and trunks. Magic found 2.7 fF from the gate to mid and 2.2 fF from
pgate to mid, against under 2 fF from mid to the supplies, and 0.9 fF from the gate to the
late copy of SAMPLE. When the gate fell from about 2.6 V at the opening, it dragged mid
and then itself about 0.13 V below ground, so VDDA to mid read 2.02 V at ff_hot and 1.96 V
at tt against 1.95 V (boost_vmax_v, signoff sim signoff/sampler.toml sampler, extracted
views).

The gate, mid and pgate now have grounded tracks between them in every channel, and
their trunks sit beside the VDDA and VSSA trunks. The gate's coupling to mid fell to
0.67 fF. The row is met, with the boost capacitor's top plate to the gate as the worst
pair: 1.9314 V at ff_hot with the TOP wiring of the first layout, and 1.9315 V at ff_hot,
1.844 V at tt and 1.754 V at ss_cold after TOP was redrawn (same command, extracted
views). The margin at ff_hot was 18 mV, against 31 mV on the schematic with its estimated
wire loads.
