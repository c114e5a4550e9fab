# plate controls up into the switches, sampler and comparator on the sides near the
# array, the clock halfway up beside the tree's root, row controls and the result
# down to the macro pins
set_io_pin_constraint -region top:* -pin_names {up[*] dn[*] uph dnh}
set_io_pin_constraint -region left:230-285 -pin_names {sample eq}
set_io_pin_constraint -region right:230-285 -pin_names {cmp}
set_io_pin_constraint -region left:130-160 -pin_names {clk}
set_io_pin_constraint -region bottom:* -pin_names {rst_n row_start valid dcds[*]}
