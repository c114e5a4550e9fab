comparator preamplifier noise and input capacitance
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/bias.sp
.include spice/preamp.sp
.include spice/latch.sp
.param vdd=1.8
.param vth=1.06

vdda vdda 0 {vdd}
ib vdda ibias 5u
* held at VTH for the small-signal runs, then ramped over the TOP range
vinp inp 0 pwl(0 {vth} 10n {vth} 20n 0.63 100n 0.63 920n 1.45) ac 1
vinn inn 0 {vth}
veq eq 0 0
vclk clk 0 0

xbias ibias vbn vbc vdda 0 bias
xpre inp inn outp outn eq vbn vbc vdda 0 preamp
xlat outp outn clk q qb done vdda 0 latch

.control
set num_threads=1

* charge taken from INP across the TOP range, the load that alpha sees
tran 1n 920n
meas tran charge integ i(vinp) from=100n to=920n
let cin_chord_ff = -1e15*charge/0.82
print cin_chord_ff

* gain first, the noise is referred through it
ac lin 1 1k 1k
let gain = vm(outp, outn)
let preamp_gain = gain
print preamp_gain
set gain_value = "$&preamp_gain"

* input capacitance at VTH, 1 MHz, miller included
ac lin 1 1meg 1meg
let cin_ff = 1e15*imag(-i(vinp))/(2*pi*1e6)
print cin_ff

* The input-referred spectrum is flat past the preamp pole, so the output noise is
* integrated and divided by the gain instead.
noise v(outp, outn) vinp dec 20 1 1g
let preamp_noise_uv = 1e6*onoise_total/$gain_value
print preamp_noise_uv

* the part above the row rate, which the two conversions of a row do not cancel
noise v(outp, outn) vinp dec 20 1meg 1g
let noise_above_1mhz_uv = 1e6*onoise_total/$gain_value
print noise_above_1mhz_uv

* run time for the CPU table in doc/runs
rusage totalcputime
.endc
.end
