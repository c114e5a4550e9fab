`timescale 1ns/1ps

module reset_tb;

    localparam real PERIOD = 40.0;
    localparam int  OUTPUTS = 9;

    // every input unknown until driven
    logic       clk;
    logic       rst_n;
    logic       row_start;
    logic [3:0] trim;
    real        vin = 1.3;

    logic [9:0] dcds;
    logic       valid;
    logic       sample;
    logic       eq;
    logic [9:0] up;
    logic [9:0] dn;
    logic       uph;
    logic       dnh;
    logic       cmp;
    real        top;
    logic       conflict;

    string names [OUTPUTS] = '{"dcds", "valid", "sample", "eq", "up", "dn", "uph", "dnh",
                               "cmp"};
    bit    unknown [OUTPUTS];
    bit    wrong [OUTPUTS];
    bit    checking = 1'b0;
    bit    in_reset = 1'b0;
    int    reset_checks = 0;
    int    running_checks = 0;
    int    power_up_unknown = 0;
    bit    finished = 1'b0;

    daylight_sar_model column (
        .clk       (clk),
        .rst_n     (rst_n),
        .row_start (row_start),
        .trim      (trim),
        .vin       (vin),
        .column    (0),
        .dcds      (dcds),
        .valid     (valid),
        .sample    (sample),
        .eq        (eq),
        .up        (up),
        .dn        (dn),
        .uph       (uph),
        .dnh       (dnh),
        .cmp       (cmp),
        .top       (top),
        .conflict  (conflict)
    );

    // Each output is tested on its own, because Icarus 13 misreads $isunknown of a
    // concatenation wider than 32 bits.
    function automatic bit [OUTPUTS-1:0] unknown_now();
        return {$isunknown(cmp), $isunknown(dnh), $isunknown(uph), $isunknown(dn),
                $isunknown(up), $isunknown(eq), $isunknown(sample), $isunknown(valid),
                $isunknown(dcds)};
    endfunction

    // cmp has no reset value: the latch keeps its last decision
    function automatic bit [OUTPUTS-1:0] wrong_now();
        return {1'b0, dnh !== 1'b0, uph !== 1'b0, dn !== 10'd0, up !== 10'd0, eq !== 1'b1,
                sample !== 1'b0, valid !== 1'b0, dcds !== 10'd0};
    endfunction

    task automatic check_outputs();
        bit [OUTPUTS-1:0] unknown_bits = unknown_now();
        bit [OUTPUTS-1:0] wrong_bits = in_reset ? wrong_now() : '0;
        for (int i = 0; i < OUTPUTS; i++) begin
            if (unknown_bits[i] && !unknown[i] && in_reset)
                $display("FAIL %s unknown at %.1f ns in reset", names[i], $realtime);
            else if (unknown_bits[i] && !unknown[i])
                $display("FAIL %s unknown at %.1f ns after reset", names[i], $realtime);
            if (wrong_bits[i] && !wrong[i])
                $display("FAIL %s not at its reset value at %.1f ns", names[i], $realtime);
            unknown[i] |= unknown_bits[i];
            wrong[i] |= wrong_bits[i];
        end
        if (in_reset)
            reset_checks++;
        else
            running_checks++;
    endtask

    always @(posedge clk or negedge clk)
        if (checking)
            #1 check_outputs();

    task automatic launch_row();
        @(negedge clk);
        #10 row_start = 1'b1;
        @(posedge clk);
        #1 row_start = 1'b0;
        vin = 1.3;
        @(negedge clk);
        #1 vin = 1.0;
    endtask

    initial begin
        int count;

        // power-up: outputs unknown, which shows that the check can see them
        #100 power_up_unknown = $countones(unknown_now());
        $display("outputs unknown at power-up: %0d of %0d", power_up_unknown, OUTPUTS);

        // clock running, then reset with row_start still unknown
        clk = 1'b0;
        fork
            forever #(PERIOD / 2) clk = !clk;
        join_none
        #70 rst_n = 1'b0;
        in_reset = 1'b1;
        #1 checking = 1'b1;
        check_outputs();
        repeat (4) @(posedge clk);
        #5 row_start = 1'b0;
        trim = 4'd0;
        @(negedge clk);
        #10 in_reset = 1'b0;
        rst_n = 1'b1;

        // a whole row, then reset in its conversion 2 with row_start unknown
        repeat (3) @(posedge clk);
        launch_row();
        repeat (15) @(posedge clk);
        #13 rst_n = 1'b0;
        in_reset = 1'b1;
        #1 check_outputs();
        #5 row_start = 1'bx;
        repeat (3) @(posedge clk);
        #5 row_start = 1'b0;
        @(negedge clk);
        #10 in_reset = 1'b0;
        rst_n = 1'b1;

        // the next row runs to its end
        repeat (3) @(posedge clk);
        launch_row();
        repeat (30) @(posedge clk);
        finished = 1'b1;

        count = 0;
        foreach (unknown[i])
            count += unknown[i];
        $display("unknown_outputs = %0d", count);
        count = 0;
        foreach (wrong[i])
            count += wrong[i];
        $display("reset_value_errors = %0d", count);

        // The check must have seen unknowns before reset and run at every edge after it.
        if (power_up_unknown == 0)
            $fatal(1, "no output read unknown at power-up, so the check can't see one");
        if (reset_checks < 18 || running_checks < 103)
            $fatal(1, "only %0d checks in reset and %0d after it", reset_checks, running_checks);
        $finish;
    end

    initial begin
        #10_000;
        $fatal(1, "reset test timed out");
    end

endmodule
