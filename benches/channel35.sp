daylight-sar channel at 35 MHz, row time and the forced code
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/sampler.sp
.include spice/cdac.sp
.include spice/refsw.sp
.include spice/trimsw.sp
.include spice/preamp.sp
.include spice/latch.sp
.include spice/bias.sp
.include spice/sar_logic.sp
.include spice/daylight_sar.sp
.include benches/pixel.sp
.param vdd=1.8 vddd=1.8

* operating point, as in the 25 MHz channel bench
.param alpha=0.9713
.param vcm=0.9 vth=1.06 lsb=0.78125m
.param vrefp={vcm+0.4/alpha} vrefn={vcm-0.4/alpha}
.param period=28.5714e-9

.include benches/channel_setup.sp

* column target: a first row at 1.25 V, a reset level below VTH (1.0 V), dark at 1.1 V,
* then 0.75, 0.1 and 0.4 V below reset levels of 1.4, 1.4 and 1.1 V
vtarget target 0 pwl(0 1.25 152.86n 1.25 154.86n 0.85 524.29n 0.85 526.29n 1.0
+ 867.14n 1.0 869.14n 0.8 1238.57n 0.8 1240.57n 1.1 1952.86n 1.1 1954.86n 1.4
+ 2295.71n 1.4 2297.71n 0.65 2667.14n 0.65 2669.14n 1.4 3010.00n 1.4 3012.00n 1.3
+ 3381.43n 1.3 3383.43n 1.1 3724.29n 1.1 3726.29n 0.7)

* clock, reset and row start
* ROW_START is launched 1 ns after the falling edge of c24, and is high at power-up
* for the first row.
vclk clk_src 0 pulse(0 {vddd} 9.9n 0.2n 0.2n {period/2-0.2e-9} {period})
xclk clk_src clk vddd 0 pin_driver
vrst rst_src 0 pwl(0 0 5n 0 5.2n {vddd})
xrst rst_src rst_n vddd 0 pin_driver
vrow1 row_a row_b pwl(0 {vddd} 25.19n {vddd} 25.39n 0)
vrow2 row_b 0 pulse(0 {vddd} 710.8n 0.2n 0.2n {period-0.2e-9} {25*period})
xrow row_a row_start vddd 0 pin_driver

.control
set num_threads=1
* xspice cuts trtol to 1, which triples the time points for no gain in accuracy here
option klu xtrtol=7
tran 0.1n 4.3u 0 1n
let vh = v(vddd)[0] / 2
let row_period = 25 * 28.5714e-9

* codes, read half a cycle after VALID rises
let code = 0 * vector(6)
let r = 0
while r < 6
  let tread = 10e-9 + r * row_period + 24.5 * 28.5714e-9 + 5e-9
  let value = 0
  let bit_index = 0
  while bit_index < 10
    meas tran level find v(dcds$&bit_index) at=$&tread
    let value = value + (level gt vh) * 2^bit_index
    let bit_index = bit_index + 1
  end
  let code[r] = value
  echo "row $&r: code $&value"
  let r = r + 1
end

* row time, ROW_START pin to VALID, rows 1 to 5
let t_cds = 0
let k = 1
while k < 6
  let next = k + 1
  meas tran t_start when v(row_start)=$&vh rise=$&k
  meas tran t_valid when v(valid)=$&vh rise=$&next
  let this_t = t_valid - t_start
  if this_t > t_cds
    let t_cds = this_t
  end
  let k = k + 1
end
let t_cds_us = t_cds * 1e6
let forced = code[1]

echo "t_cds_us = $&t_cds_us"
echo "below_vth_code = $&forced"
.endc
.end
