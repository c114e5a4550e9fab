Stretch SNDR short with the half unit
=====================================

With the eleventh decision on the half unit, sndr_db read 58.75 dB at tt, 58.46 dB at
ss_cold and 58.14 dB at ff_hot against the stretch's 59 dB (model with the extracted
array, ``signoff sim`` of the model bench at each corner). The three mismatch samples at
tt read 58.16 to 58.47 dB. The 56 dB row holds at every corner.

The model bench splits the error of its SNDR rows by running them again without noise
and without the comparator's noise:

.. list-table::
   :header-rows: 1

   * - Corner
     - Error, LSB rms
     - Quantisation and nonlinearity
     - kT/C
     - Comparator, both conversions
     - Decision noise in the model
     - Decision noise for 59 dB
   * - tt
     - 0.395
     - 0.330
     - 0.106
     - 0.190
     - 107.6 uV
     - 93.7 uV
   * - ss_cold
     - 0.407
     - 0.339
     - 0.099
     - 0.203
     - 119.3 uV
     - 86.7 uV
   * - ff_hot
     - 0.425
     - 0.330
     - 0.119
     - 0.241
     - 126.5 uV
     - 83.6 uV

59 dB allows 0.384 LSB rms at -0.5 dBFS. Quantisation with the half unit is 0.323 LSB on
an ideal array, and the trimmed array adds little. Every decision of both conversions
carries the comparator's noise into the result, about 1.4 times the noise of one
decision, and that term is the one that misses. The comparator's decision noise must
come down to about 84 uV at ff_hot, with kT/C and the array as they are.
