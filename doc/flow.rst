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
of 40 sites. The plate controls (up, dn) leave at the top edge towards the switches,
sample, eq and cmp at the upper sides near the array, clk halfway up the left side, and
rst_n, row_start, dcds and valid at the bottom. The platform's met4 straps don't fit the
column, so flow/pdn.tcl places them at a 13.8 um pitch.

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
     - CORNERS = slow fast, HOLD_SLACK_MARGIN 0.1 ns, SETUP_SLACK_MARGIN 0.05 ns,
       repair after the tree from flow/post_cts.tcl, buf_2 port buffers

Results
-------

The figures below come from the extracted routed layout of the logic, made by
``flow/harden`` with two threads in 189 s of wall time.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cells
     - 335 (58 flip-flops, 49 repair buffers, 18 clock buffers and inverters), and 53
       tap cells
   * - Cell area
     - 3621 um2 with the taps, 70 % of the core
   * - Routing violations
     - 0

.. list-table::
   :header-rows: 1

   * - Liberty corner
     - Setup slack (ns)
     - Hold slack (ns)
     - CLK to output, worst (ns)
   * - ss_n40C_1v60
     - 0.032
     - 0.428
     - 2.868
   * - tt_025C_1v80
     - 1.515
     - 0.292
     - 1.385
   * - ff_100C_1v95
     - 1.963
     - 0.169
     - 0.937

The worst setup path at slow runs from vcm_return, at the rising edge, through its
buffer tree into 20 plate outputs. The worst hold check is at fast. The clock-to-output
delay counts from the CLK pin and includes the clock tree and the late derate. Worst by
group at ss_n40C_1v60: sample 2.683, eq 2.686, up 2.794, dn 2.868, valid 2.000 and
dcds 2.151 ns.

The three worst delays are written to spice/logic_delay.sp for the analog benches. When
that file exists, ``flow/harden`` compares its fresh delays with it and fails if any
differs by more than 10 ps. ``flow/harden --update`` writes it afresh.

At this density the logic takes 288 um of the column, so with the 153 um array it
exceeds the macro's 400 um height before the comparator and switches are placed.
