* 5+5 split capacitor DAC with bridge trim bank

.subckt cdac TOP TOPL B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BH T3 T2 T1 T0 VSSA

* msb array on TOP, 16 8 4 2 1 units
* 4.1 um square unit: 36 fF nominal, 31 fF at cap low keeps alpha >= 0.97
xc9a TOP B9 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc9b TOP B9 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc9c TOP B9 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc9d TOP B9 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc9e TOP B9 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc9f TOP B9 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc9g TOP B9 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc9h TOP B9 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc9i TOP B9 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc9j TOP B9 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc9k TOP B9 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc9l TOP B9 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc9m TOP B9 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc9n TOP B9 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc9o TOP B9 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc9p TOP B9 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc8a TOP B8 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc8b TOP B8 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc8c TOP B8 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc8d TOP B8 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc8e TOP B8 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc8f TOP B8 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc8g TOP B8 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc8h TOP B8 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc7a TOP B7 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc7b TOP B7 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc7c TOP B7 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc7d TOP B7 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc6a TOP B6 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc6b TOP B6 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc5a TOP B5 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1

* lsb array on TOPL, 16 8 4 2 1 units
xc4a TOPL B4 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc4b TOPL B4 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc4c TOPL B4 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc4d TOPL B4 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc4e TOPL B4 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc4f TOPL B4 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc4g TOPL B4 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc4h TOPL B4 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc4i TOPL B4 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc4j TOPL B4 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc4k TOPL B4 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc4l TOPL B4 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc4m TOPL B4 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc4n TOPL B4 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc4o TOPL B4 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc4p TOPL B4 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc3a TOPL B3 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc3b TOPL B3 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc3c TOPL B3 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc3d TOPL B3 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc3e TOPL B3 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc3f TOPL B3 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc3g TOPL B3 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc3h TOPL B3 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc2a TOPL B2 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc2b TOPL B2 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc2c TOPL B2 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc2d TOPL B2 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc1a TOPL B1 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc1b TOPL B1 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xc0a TOPL B0 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1

* half unit for conversion 1's eleventh decision
* 2.74 um square (16.8 fF), 0.46 of a unit as drawn: its wiring and its coupling to T0's far
* plate bring its step to 0.511, 0.492 and 0.486 lsb at tt, ss_cold and ff_hot (signoff run
* signoff/cdac.toml, extracted array). No rectangle halves both area and perimeter, and the
* square, with the least perimeter, drifts least over the cap corners
xcha TOPL BH sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74

* bridge, one unit plus 1.1 um square (3.3 fF): the drawn array's own TOPL load moves the
* carry zero down, and 1.1 um brings it back near trim code 8 for the extracted array alone
* (cdac_carry bench); the sampler's switch on TOPL moves it in the analog top
xcba TOP TOPL sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xcbb TOP TOPL sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1

* termination, 1.35 um square (4.5 fF): with the half unit at VCM it keeps TOPL's 21 fF, so the
* best trim codes of the array alone stay 8, 9 and 5 at tt, ss_cold and ff_hot (same run). It
* sits on the small bridge capacitor's TOPL plate, so its top plate is VSSA
xcterm VSSA TOPL sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35

* trim bank, 1.58 um square unit (6.0 fF): 0.16 lsb of carry step a code in the schematic,
* 0.11 to 0.14 lsb on the extracted array, where the far plates' wiring loads them
xct0a TOPL T0 sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58
xct1a TOPL T1 sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58
xct1b TOPL T1 sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58
xct2a TOPL T2 sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58
xct2b TOPL T2 sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58
xct2c TOPL T2 sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58
xct2d TOPL T2 sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58
xct3a TOPL T3 sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58
xct3b TOPL T3 sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58
xct3c TOPL T3 sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58
xct3d TOPL T3 sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58
xct3e TOPL T3 sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58
xct3f TOPL T3 sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58
xct3g TOPL T3 sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58
xct3h TOPL T3 sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58

.ends cdac
