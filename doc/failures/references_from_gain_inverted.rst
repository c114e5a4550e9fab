References set from the gain the wrong way round
================================================

After the input switch went in, the channel's end-to-end gain at tt fell to 0.97957. The
new gain_ref was first taken as the old one times that gain, 0.93490, which widens the
references and lowers the gain further: the model read dV 0.4 V as 491. The references
are set by dividing, so gain_ref is 0.95440 / 0.97957 = 0.97431, and the channel then
read 127, 512 and 960 from both reset levels at tt (signoff sim channel at tt, ss_cold
and ff_hot, extracted array).
