* pixel source follower and column line for the channel benches

.subckt pixel_column FD ROWSEL COL VPIX IREF VSS
xfollower FD ROWSEL COL VPIX IREF VSS pixel_follower
ccol COL VSS 1p
.ends pixel_column

.subckt pixel_follower FD ROWSEL COL VPIX IREF VSS

* 4/0.5 follower: the source impedance the macro must see, about 2.5 kohm at 40 uA.
* Its gate runs up to about 2.4 V from the bench pixel supply, beyond the device's
* 1.8 V rating, which the bench model accepts because it stands in for a pixel.
xmfollow VPIX FD source VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/0.15 row select
xmselect source ROWSEL COL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* column sink
* 10/1: 40 uA with 0.15 V of saturation voltage, so it holds down to 0.3 V
xmref IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsink COL IREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends pixel_follower

* bench driver for the logic pins, a row generator's output stage
.subckt pin_driver IN OUT VDD VSS
* 1/0.15 and 2/0.15: about 0.1 ns edges into a pin and 20 fF of route
xmp1 mid IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1 mid IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2 OUT mid VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pin and route
cout OUT VSS 20f
.ends pin_driver
