Trim far plates pulled below ground
===================================

An unselected trim capacitor's far plate was left on an off NMOS. Its leakage took the
plate to 0 V while TOPL sat at VCM, and when the LSB plates returned from VREFP to VREFN
TOPL fell by about 0.77 V and pulled the far plate to -0.61 V. The NMOS then conducted,
charge left TOPL, and TOP did not return to its held level: 26.4 mV on TOPL and 1.11 LSB
on TOP at tt with trim code 0 (benches/trimsw.sp with the precharge disabled).

Each unselected far plate is now precharged to VCM by a small transmission gate while
SAMPLE is high and floats during conversion, so it follows TOPL between the rails. The
same bench gives below 0.001 LSB at tt and ff_hot, and the far plate stays between 0.15 V
and 0.90 V.
