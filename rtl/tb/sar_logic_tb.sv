`timescale 1ns/1ps

module sar_logic_tb;

    localparam real PERIOD = 40.0;
    localparam real VTH    = 1.06;
    localparam real LSB    = 0.8 / 1024.0;
    localparam int  PLANNED_CHECKS = 67;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       row_start = 1'b0;
    logic       cmp = 1'b0;
    logic       sample;
    logic       eq;
    logic [9:0] up;
    logic [9:0] dn;
    logic       uph;
    logic       dnh;
    logic [9:0] dcds;
    logic       valid;

    int  checks = 0;
    int  failures = 0;
    int  overlaps = 0;
    int  valid_pulses = 0;
    real vin = 1.1;
    real held = 0.0;
    real top;

    sar_logic dut (.*);

    always #(PERIOD / 2) clk = !clk;

    // ideal dac and comparator
    function automatic real plate_sum(input logic [9:0] up_bits, input logic [9:0] dn_bits,
                                      input logic up_half, input logic dn_half);
        real sum = 0.25 * LSB * (real'(up_half) - real'(dn_half));
        for (int i = 0; i < 10; i++)
            sum += (2.0 ** (i - 1)) * LSB * (real'(up_bits[i]) - real'(dn_bits[i]));
        return sum;
    endfunction

    // The analog top delays the MSB switch's DN by 2 ns on its rising edge only, so that
    // the plate leaves VCM after the sampler has opened at the same falling edge.
    logic       msb_down;
    logic [9:0] dn_plates;

    assign #(2, 0) msb_down = dn[9];
    assign dn_plates = {msb_down, dn[8:0]};

    always @* begin
        if (sample)
            held = vin - plate_sum(up, dn_plates, uph, dnh);
        top = held + plate_sum(up, dn_plates, uph, dnh);
    end

    always @(posedge clk)
        cmp <= #2 top > VTH;

    // monitors
    always @(up or dn or uph or dnh)
        if ((up & dn) != 10'd0 || (uph && dnh))
            overlaps++;

    always @(posedge valid)
        valid_pulses++;

    task automatic check(input logic pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL %s at %.1f ns", what, $realtime);
        end
    endtask

    // Ideal first conversion: the MSB plate at VREFN, bits 8 to 0, then the half unit.
    // Returns {d1[8:0], half unit}, or the residue in LSB.
    function automatic logic [9:0] first_decisions(input real vrst);
        logic [9:0] decisions;
        real level = (vrst - VTH) / LSB - 256.0;
        for (int k = 0; k < 10; k++) begin
            decisions[9 - k] = level > 0.0;
            level += (decisions[9 - k] ? -1.0 : 1.0) * 2.0 ** (7 - k);
        end
        return decisions;
    endfunction

    function automatic real first_residue(input real vrst);
        logic [9:0] decisions = first_decisions(vrst);
        real level = (vrst - VTH) / LSB - 256.0;
        for (int k = 0; k < 10; k++)
            level += (decisions[9 - k] ? -1.0 : 1.0) * 2.0 ** (7 - k);
        return level;
    endfunction

    // Reference transfer of the ideal column, with the first residue carried into the
    // second conversion. No decision of conversion 1 above zero reads as a reset level
    // below VTH.
    function automatic int expected_code(input real vrst, input real vsig);
        int code;
        if (first_decisions(vrst) == 10'd0)
            return 1023;
        code = int'($floor((vrst - vsig) / LSB - first_residue(vrst)));
        if (code < 0)
            code = 0;
        if (code > 1023)
            code = 1023;
        return code;
    endfunction

    task automatic launch_row;
        @(negedge clk);
        #10 row_start = 1'b1;
        @(posedge clk);
        #1 row_start = 1'b0;
    endtask

    // Runs one row from its c0 edge and returns the code. VSIG is applied
    // after the reset level has been held, as the pixel does.
    task automatic convert(input real vrst, input real vsig, output logic [9:0] code,
                           output real valid_delay);
        real start;
        vin = vrst;
        launch_row();
        start = $realtime - 1.0;
        repeat (4) @(posedge clk);
        vin = vsig;
        @(posedge valid);
        valid_delay = $realtime - start;
        code = dcds;
        vin = vrst;
    endtask

    task automatic check_code(input real vrst, input real vsig, input string what);
        logic [9:0] code;
        real        valid_delay;
        int         expected;
        expected = expected_code(vrst, vsig);
        convert(vrst, vsig, code, valid_delay);
        $display("%-24s vrst %.4f vsig %.4f dcds %4d expected %4d", what, vrst, vsig, code, expected);
        check(code == expected, what);
    endtask

    // One row watched in the middle of every phase. The MSB plate must sit at VREFN from
    // the falling edge of c0 until the plates return to VCM, and the half unit opposite
    // its decision from the reversal until then, at VCM otherwise.
    task automatic check_row_plates(input real vrst, input real vsig, input string what);
        logic [9:0] decisions;
        int         expected;
        int         msb_errors = 0;
        int         half_errors = 0;
        bit         msb_down_wanted, reversed;

        decisions = first_decisions(vrst);
        expected = expected_code(vrst, vsig);
        vin = vrst;
        launch_row();
        for (int n = 0; n <= 24; n++) begin
            if (n > 0)
                @(posedge clk);
            if (n == 4)
                vin = vsig;
            for (int late = 0; late < 2; late++) begin
                #(late ? 20 : 10);
                msb_down_wanted = n <= 12 && (late || n >= 1);
                reversed = n <= 12 && (n >= 11 || (late && n == 10));
                if (msb_down_wanted && (up[9] !== 1'b0 || dn[9] !== 1'b1))
                    msb_errors++;
                if (reversed ? uph !== decisions[0] || dnh !== !decisions[0]
                             : uph !== 1'b0 || dnh !== 1'b0)
                    half_errors++;
            end
        end
        $display("%-24s vrst %.4f vsig %.4f dcds %4d expected %4d, half unit %b", what, vrst,
                 vsig, dcds, expected, decisions[0]);
        check(dcds == expected, what);
        check(msb_errors == 0, {what, ", MSB plate"});
        check(half_errors == 0, {what, ", half unit"});
        vin = vrst;
    endtask

    // Compares sample, eq, the plate activity and valid with the row table at
    // the middle of each high and low phase of c0 to c24.
    task automatic check_schedule;
        int errors = 0;
        logic want_sample, want_eq, want_plates, want_half, want_valid;
        vin = 1.25;
        launch_row();
        for (int n = 0; n <= 24; n++) begin
            if (n > 0)
                @(posedge clk);
            #10;
            want_sample = n == 0 || (n >= 11 && n <= 12) || n == 24;
            want_eq     = n == 0 || (n >= 11 && n <= 13) || n == 24;
            want_plates = (n >= 1 && n <= 12) || (n >= 15 && n <= 23);
            want_half   = n >= 11 && n <= 12;
            want_valid  = n == 24;
            if (sample !== want_sample || eq !== want_eq || valid !== want_valid
                || ((up | dn) != 10'd0) !== want_plates || (uph | dnh) !== want_half)
                errors++;
            #20;
            want_sample = (n >= 10 && n <= 11) || n >= 23;
            want_eq     = (n >= 10 && n <= 12) || n >= 23;
            want_plates = n <= 12 || (n >= 14 && n <= 22);
            want_half   = n >= 10 && n <= 12;
            want_valid  = n == 23;
            if (sample !== want_sample || eq !== want_eq || valid !== want_valid
                || ((up | dn) != 10'd0) !== want_plates || (uph | dnh) !== want_half)
                errors++;
        end
        check(errors == 0, "row schedule");
    endtask

    // Icarus 13 misreads $isunknown of a concatenation wider than 32 bits, so
    // the outputs are gathered into one vector first.
    task automatic check_reset_state(input string what);
        logic [34:0] outputs;
        outputs = {sample, eq, up, dn, uph, dnh, dcds, valid};
        check(!$isunknown(outputs), {what, " known"});
        check(sample === 1'b0 && eq === 1'b1 && up === 10'd0 && dn === 10'd0 && uph === 1'b0
              && dnh === 1'b0 && dcds === 10'd0 && valid === 1'b0, {what, " values"});
    endtask

    // A row straight after reset. RST_N has been low with CLK running and is released 10 ns
    // after a falling edge, with row_start held high through the reset or raised in time
    // for the first edge that may take it. SAMPLE must rise at the falling edge after the
    // second rising edge and fall at the fourth's, so that VRST is sampled for two cycles
    // and the row's c0 is the fourth rising edge.
    task automatic first_row(input real vrst, input real vsig, input bit held, input string what);
        int  close_edges = -1;
        int  open_edges = -1;
        real close_time = 0.0;
        real open_time = 0.0;
        real start = 0.0;
        real valid_delay;
        int  expected;

        expected = expected_code(vrst, vsig);
        vin = vrst;
        repeat (2) @(posedge clk);
        #5 check_reset_state({what, ", in reset"});
        @(negedge clk);
        #10 rst_n = 1'b1;
        for (int edges = 1; edges <= 6; edges++) begin
            @(posedge clk);
            if (edges == 4)
                start = $realtime;
            #1 if ((edges == 4 && !held) || edges == 6)
                row_start = 1'b0;
            @(negedge clk);
            #1 if (sample && close_edges < 0) begin
                close_edges = edges;
                close_time = $realtime;
            end else if (!sample && close_edges >= 0 && open_edges < 0) begin
                open_edges = edges;
                open_time = $realtime;
            end
            #9 if (edges == 3 && !held)
                row_start = 1'b1;
        end
        vin = vsig;
        @(posedge valid);
        valid_delay = $realtime - start;
        $display("%-24s vrst %.4f vsig %.4f dcds %4d expected %4d", what, vrst, vsig, dcds,
                 expected);
        $display("%s: sampler closed %0d and opened %0d edges after release, VRST for %.1f ns",
                 what, close_edges, open_edges, open_time - close_time);
        check(close_edges == 2, {what, ", sampler closed"});
        check(open_edges == 4 && open_time - close_time > 79.5 && open_time - close_time < 80.5,
              {what, ", VRST window"});
        check(valid_delay > 939.5 && valid_delay < 940.5, {what, ", c0 to valid"});
        check(dcds == expected, what);
        vin = vrst;
    endtask

    initial begin
        logic [9:0] code;
        logic [9:0] above, below;
        real        valid_delay;
        int         pulses;

        // reset
        #1 rst_n = 1'b0;
        #4 check_reset_state("reset");
        #30 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        check(valid_pulses == 0, "idle without row_start");

        // known codes
        check_code(1.1, 1.1, "dark at 1.1 V");
        check_code(1.4, 1.4, "dark at 1.4 V");
        check_code(1.1, 1.1 - 8.5 * LSB, "8 LSB at 1.1 V");
        check_code(1.4, 1.4 - 8.5 * LSB, "8 LSB at 1.4 V");
        check_code(1.4, 1.4 - 341.5 * LSB, "alternate bits 341");
        check_code(1.4, 1.4 - 682.5 * LSB, "alternate bits 682");
        check_code(1.4, 0.65, "0.75 V at 1.4 V");
        check_code(1.1, 1.2, "negative dV clips to 0");
        check_code(1.4, 0.55, "full scale clips to 1023");
        check_code(1.0, 0.8, "reset below threshold");
        check_code(1.05, 1.05, "dark below threshold");
        check(expected_code(1.0, 0.8) == 1023, "forced code reference");

        // The residue before the half-unit decision 0.1 LSB either side of zero: the half
        // unit must be reversed, or the code moves by one.
        above = first_decisions(VTH + 51.6 * LSB);
        below = first_decisions(VTH + 51.4 * LSB);
        check(above[0] && !below[0], "half-unit reference");
        check_row_plates(VTH + 51.6 * LSB, VTH + (51.6 - 8.05) * LSB, "residue above half unit");
        check_row_plates(VTH + 51.4 * LSB, VTH + (51.4 - 8.05) * LSB, "residue below half unit");
        check_row_plates(VTH + 435.6 * LSB, VTH + (435.6 - 700.05) * LSB,
                         "residue above, 700 LSB");
        check_row_plates(VTH + 435.4 * LSB, VTH + (435.4 - 700.05) * LSB,
                         "residue below, 700 LSB");

        // Just above VTH only the half-unit decision is 1. Within half an LSB of VTH every
        // decision is 0, which reads as below VTH.
        check_row_plates(VTH + 0.8 * LSB, VTH - 7.7 * LSB, "reset just above VTH");
        check_code(VTH + 0.3 * LSB, VTH - 8.2 * LSB, "reset 0.3 LSB above VTH");
        check_row_plates(VTH - 0.2 * LSB, VTH - 8.7 * LSB, "reset just below VTH");

        // row timing
        convert(1.3, 1.0, code, valid_delay);
        $display("valid_delay_ns = %.1f", valid_delay);
        check(valid_delay > 939.5 && valid_delay < 940.5, "c0 to valid");
        check(dcds == expected_code(1.3, 1.0), "timed row code");
        repeat (2) @(posedge clk);
        check_schedule();

        // row_start in mid-row
        fork
            convert(1.4, 1.2, code, valid_delay);
            begin
                repeat (7) @(posedge clk);
                #30 row_start = 1'b1;
                @(posedge clk);
                #1 row_start = 1'b0;
            end
        join
        check(code == expected_code(1.4, 1.2), "mid-row start code");
        check(valid_delay > 939.5 && valid_delay < 940.5, "mid-row start timing");
        pulses = valid_pulses;
        repeat (30) @(posedge clk);
        check(valid_pulses == pulses, "mid-row start ignored");

        // back-to-back rows, next row_start in c24
        vin = 1.2;
        launch_row();
        repeat (23) @(posedge clk);
        @(posedge valid);
        valid_delay = $realtime;
        check(dcds == expected_code(1.2, 1.2), "first of two rows");
        @(negedge clk);
        #10 row_start = 1'b1;
        @(posedge clk);
        #1 row_start = 1'b0;
        @(posedge valid);
        valid_delay = $realtime - valid_delay;
        check(valid_delay > 999.0 && valid_delay < 1001.0, "rows every 25 cycles");
        check(dcds == expected_code(1.2, 1.2), "second of two rows");
        repeat (30) @(posedge clk);

        // rst_n asserted in mid-row
        vin = 1.35;
        launch_row();
        repeat (16) @(posedge clk);
        #25 rst_n = 1'b0;
        #1 check_reset_state("mid-row reset");
        #40 rst_n = 1'b1;
        pulses = valid_pulses;
        repeat (30) @(posedge clk);
        check(valid_pulses == pulses, "idle after mid-row reset");
        check_code(1.35, 1.35 - 100.5 * LSB, "row after mid-row reset");
        check_code(1.2, 1.2 - 50.5 * LSB, "second row after reset");

        // rows straight after reset, from idle and from a row cut with row_start held high
        repeat (2) @(posedge clk);
        #12 rst_n = 1'b0;
        #1 check_reset_state("reset from idle");
        first_row(1.25, 1.25 - 300.5 * LSB, 1'b0, "row at once after reset");
        repeat (30) @(posedge clk);

        vin = 1.4;
        @(negedge clk);
        #10 row_start = 1'b1;
        repeat (8) @(posedge clk);
        #25 rst_n = 1'b0;
        #1 check_reset_state("mid-row reset, row_start held");
        first_row(1.4, 1.4 - 700.5 * LSB, 1'b1, "row_start held through reset");
        repeat (30) @(posedge clk);

        // plate overlap and totals
        check(overlaps == 0, "up and dn never both high");
        check(valid_pulses == 27, "valid pulse count");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        // A failed check is reported and listed, not fatal. Running fewer checks
        // than planned is fatal, because then the bench itself broke.
        if (checks != PLANNED_CHECKS)
            $fatal(1, "ran %0d checks of %0d planned", checks, PLANNED_CHECKS);
        $finish;
    end

    initial begin
        #200000;
        $fatal(1, "testbench timed out after %0d checks", checks);
    end

endmodule
