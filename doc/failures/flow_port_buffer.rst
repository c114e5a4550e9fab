Delay cell as the logic's port buffer
=====================================

The first routed logic drove every output through sky130_fd_sc_hd__clkdlybuf4s15_1,
which buffer_ports takes by default as the smallest buffer of the library. It is a delay
cell and added 0.70 ns into the 20 fF output load at ss_n40C_1v60, so the outputs came
out at 3.07 ns after the clock edge against their 3 ns budget. The footprint-matched
resizer kept the cell.

The flow now names sky130_fd_sc_hd__buf_2 as the port buffer (BUFFER_PORTS_ARGS in
flow/config.mk), which takes 0.34 ns into the same load.
