Hardened logic
==============

The logic (rtl/sar_logic.sv) is hardened with sky130_fd_sc_hd through the stock
OpenROAD flow of the machine ($FLOW_HOME, platform sky130hd) by ``flow/harden``, which
``make flow`` and the flow bench of signoff/daylight_sar.toml run. The flow repairs the
design at the kit's slow and fast Liberty together. The routed design is then timed with
the flow's extracted parasitics (OpenRCX) at each Liberty corner alone, with a 5 %
derate on cells and nets (1.05 late, 0.95 early). All of the flow's output goes to
build/flow/.

Floorplan and constraints
-------------------------

The block is 20.24 um wide, the width of the column, and 288.32 um tall, with 104 rows
of 40 sites. The plate controls (up, dn and the half unit's uph and dnh) leave at the
top edge towards the switches, sample, eq and cmp at the upper sides near the array, clk
halfway up the left side, and rst_n, row_start, dcds and valid at the bottom. The
platform's met4 straps don't fit the column, so flow/pdn.tcl places them at a 13.8 um
pitch. Global routing keeps 8 % of each layer in reserve (flow/fastroute.tcl), because
the platform's 20 % leaves the column's vertical tracks congested.

.. list-table::
   :header-rows: 1

   * - Item
     - Setting
   * - Clock
     - 28.57 ns (35 MHz), 0.1 ns uncertainty, propagated after the tree
   * - cmp
     - 11 ns after the rising edge at most (latch and its clock buffers), 0.3 ns at
       least, captured at the falling edge
   * - row_start, rst_n
     - 1 to 3 ns after the falling edge
   * - Outputs
     - 3 ns from the launching edge, 20 fF load
   * - Drivers
     - sky130_fd_sc_hd__buf_2 on every input
   * - Flow settings
     - CORNERS = slow fast, HOLD_SLACK_MARGIN 0.1 ns, SETUP_SLACK_MARGIN 0.15 ns,
       repair after the tree from flow/post_cts.tcl, buf_2 port buffers, one thread

Results
-------

The figures below come from the extracted routed layout of the logic, made by
``flow/harden --update`` in 185 s of wall time (2 min 55 s of user and 13 s of system
CPU time).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cells
     - 373 (64 flip-flops, 54 repair buffers, 17 clock buffers and inverters), and 53
       tap cells
   * - Cell area
     - 3941 um2 with the taps, 76 % of the core
   * - Routing violations
     - 0

.. list-table::
   :header-rows: 1

   * - Liberty corner
     - Setup slack (ns)
     - Hold slack (ns)
     - CLK to output, worst (ns)
   * - ss_n40C_1v60
     - 0.077
     - 0.366
     - 2.823
   * - tt_025C_1v80
     - 1.524
     - 0.245
     - 1.376
   * - ff_100C_1v95
     - 1.960
     - 0.130
     - 0.940

The worst setup path at slow runs from the uph register, at the falling edge, into uph.
Next come the paths from vcm_return, at the rising edge, through one buffer into the 22
plate outputs, with 0.103 ns of slack or more. The worst hold check is at fast. The
clock-to-output delay counts from the CLK pin and includes the clock tree and the late
derate. Worst by group at ss_n40C_1v60 (up and dn include uph and dnh): sample 2.320,
eq 2.702, up 2.823, dn 2.753, valid 2.012 and dcds 2.337 ns.

The three worst delays are written to spice/logic_delay.sp for the analog benches. When
that file exists, ``flow/harden`` compares its fresh delays with it and fails if any
differs by more than 10 ps. ``flow/harden --update`` writes it afresh.

At this density the logic takes 288 um of the column, so with the 153 um array it
exceeds the macro's 400 um height before the comparator and switches are placed.
