First row after power-up with an uncharged boost
================================================

In channel35 at ss_cold the first row after power-up read 0.4 V as 493 instead of about
511.

The sampler's boost capacitor is precharged only while SAMPLE is low. The logic held
SAMPLE high from reset until the first row opened the sampler, so the first VRST sample
was taken through the input switch without its boost and had not settled when the
sampler opened.

SAMPLE is now low while RST_N is low, which charges the capacitor. A sampler transient at
ss_cold with SAMPLE held low from an uncharged capacitor reaches 0.1 mV of its final
voltage in 3.2 ns, so RST_N must be low for at least 5 ns. A counter cleared by RST_N
cannot be used to time the charge, because the benches hold RST_N low for only 5.2 ns,
before the first CLK edge. The release is counted after RST_N rises instead. The sampler
closes at the falling edge after the second rising edge, and ROW_START is ignored until
the fourth, so the first row samples VRST for the same two cycles as a row that follows
another.
