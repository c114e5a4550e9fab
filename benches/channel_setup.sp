* channel bench setup: operating point, clocks, references, pixel, trim and the macro

* operating point
* The references are set from the end-to-end conversion gain at tt, the TOP step for an
* input step in units of the array's own: the figure that a channel run used, divided by
* the gain_e2e that it printed. It takes in the chord of TOP's device charge between VSIG
* and VRST and the sampler's injection, which an MSB step near VTH misses.
.param gain_ref=0.97431
.param vcm=0.9 vth=1.06 lsb=0.78125m
.param vrefp={vcm+0.4/gain_ref} vrefn={vcm-0.4/gain_ref}

* clock, reset and row start, from the deck's period
* CLK rises at 10 ns and every period after, through reset. RST_N is released 1 ns after
* CLK's first falling edge, as the logic's constraints launch it, and the logic takes the
* first ROW_START at the fourth rising edge after that, which is c0 of the first row. Each
* later ROW_START is launched 1 ns after the falling edge of c24, as a row generator
* clocked on that edge would, and the first row's start is already high at power-up.
.param t_first={10e-9+4*period}
.csparam t_first={t_first}
vclk clk_src 0 pulse(0 {vddd} 9.9n 0.2n 0.2n {period/2-0.2e-9} {period})
xclk clk_src clk vddd 0 pin_driver
vrst rst_src 0 pwl(0 0 {10e-9+period/2+0.9e-9} 0 {10e-9+period/2+1.1e-9} {vddd})
xrst rst_src rst_n vddd 0 pin_driver
vrow1 row_a row_b pwl(0 {vddd} {t_first+period/2+0.9e-9} {vddd} {t_first+period/2+1.1e-9} 0)
vrow2 row_b 0 pulse(0 {vddd} {t_first+24.5*period+0.9e-9} 0.2n 0.2n {period-0.2e-9} {25*period})
xrow row_a row_start vddd 0 pin_driver

* supplies and references
vdda vdda_src 0 {vdd}
rdda vdda_src vdda 0.5
vddd vddd 0 {vddd}
vrp vrp_src 0 {vrefp}
rrp vrp_src vrp 10
* vcm_offset moves VCM alone, away from the midpoint of the references
.param vcm_offset=0
vcms vcm_src 0 {vcm+vcm_offset}
rcm vcm_src vcm 10
vrn vrn_src 0 {vrefn}
rrn vrn_src vrn 10
vths vth_src 0 {vth}
rth vth_src vth 100
cth vth 0 1p
* bench bias current, drawn from VDDA so that it counts in the macro's power
ibias vdda ibias_src 5u
rbias ibias_src ibias 100k

* pixel and column
* The follower gate is set by a replica column in a bench servo loop, so that the settled
* column sits exactly on each row's reset and signal level. The replica has no line
* capacitance and follows the 2 ns edges of the target.
vpix vpix 0 3.0
vsel rowsel 0 3.3
iref vpix iref 40u
irefcal vpix irefcal 40u
xreplica fdcal rowsel colcal vpix irefcal 0 pixel_follower
* The servo integrates the error on 1 pF with a 1 ns loop time constant and a 100 V/us
* slew limit. A static servo of high gain was too stiff for a run at tighter tolerance.
bservo 0 fdcal i=100u*tanh(10*(v(target)-v(colcal)))
cservo fdcal 0 1p
.nodeset v(fdcal)=2.0 v(colcal)=1.2
efd fd_src 0 fdcal 0 1
rfd fd_src fd 100
xpixel fd rowsel vin vpix iref 0 pixel_column

* trim code 8, unless a bench that includes this file sets trim_code (plain_deck's params)
.param trim_code=8
vtrim3 trim3_src 0 {vddd*floor(trim_code/8)}
vtrim2 trim2_src 0 {vddd*(floor(trim_code/4)-2*floor(trim_code/8))}
vtrim1 trim1_src 0 {vddd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim0 trim0_src 0 {vddd*(trim_code-2*floor(trim_code/2))}
rtrim3 trim3_src trim3 1k
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k

xdut vdda 0 vddd 0 vin vrp vcm vrn vth ibias clk rst_n row_start trim3 trim2 trim1 trim0
+ dcds9 dcds8 dcds7 dcds6 dcds5 dcds4 dcds3 dcds2 dcds1 dcds0 valid daylight_sar

* pin loads
cvalid valid 0 20f

.save v(vdda_src) v(vin) v(vcm) v(xdut.top) v(xdut.topl) v(xdut.b9) v(xdut.b8) v(xdut.sample) v(valid) v(row_start) v(clk) i(vdda)
+ v(dcds9) v(dcds8) v(dcds7) v(dcds6) v(dcds5) v(dcds4) v(dcds3) v(dcds2) v(dcds1) v(dcds0)
+ v(target) v(vddd) v(vth)

