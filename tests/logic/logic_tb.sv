`timescale 1ns/1ps

module logic_tb;

    import model_random::*;

    localparam real PERIOD = 40.0;
    localparam real VTH    = 1.06;
    localparam real LSB    = 0.8 / 1024.0;
    localparam real STEP   = LSB / 2.0;

    localparam int CORNER_LEVELS = 3;
    localparam int EDGE_LEVELS   = 2;
    localparam int RANDOM_ROWS   = 400;
    localparam int HELD_ROWS     = 12;
    localparam int CORNER_COUNT  = 24;
    localparam int EDGE_COUNT    = 7;
    localparam int PULSE_COUNT   = 9;
    localparam int RESET_COUNT   = 6;
    localparam int RESET_MODES   = 3;
    localparam int SCALE_COUNT   = 8;
    localparam int LOW_COUNT     = 4;
    localparam int NEAR_COUNT    = 3;
    localparam int HALF_COUNT    = 3;
    localparam int HALF_SIDES    = 2;

    int  corner_codes [CORNER_COUNT] = '{0, 1, 2, 4, 8, 16, 32, 64, 128, 256, 510, 511, 512, 513,
                                         767, 895, 959, 991, 1007, 1015, 1019, 1021, 1022, 1023};
    int  edge_codes [EDGE_COUNT]     = '{1, 2, 256, 512, 513, 1023, 1024};
    int  pulse_cycles [PULSE_COUNT]  = '{0, 1, 9, 10, 11, 12, 13, 22, 23};
    int  reset_cycles [RESET_COUNT]  = '{0, 3, 11, 13, 17, 23};
    string reset_modes [RESET_MODES] = '{"row_start ignored in the release", "row_start at once",
                                         "row_start held"};
    real scale_dv [SCALE_COUNT]      = '{0.8, 0.8 + LSB, 0.85, 1.0, 0.0, -LSB, -0.1, -0.3};
    real low_reset [LOW_COUNT]       = '{0.9, 1.0, 1.05, VTH - STEP / 2.0};
    real low_reset_dv [LOW_COUNT]    = '{-0.1, 0.0, 0.3, 0.8};
    real near_reset [NEAR_COUNT]     = '{VTH + STEP / 2.0, VTH + 3.0 * STEP / 2.0,
                                         VTH + 5.0 * STEP / 2.0};
    real near_reset_dv [NEAR_COUNT]  = '{0.0, 0.2, 0.8};
    real half_reset [HALF_COUNT]     = '{1.1, 1.25, 1.4 - STEP};
    real half_side [HALF_SIDES]      = '{-0.2 * STEP, 0.2 * STEP};
    int  half_codes [HALF_COUNT]     = '{8, 511, 1000};

    localparam int PLANNED = CORNER_LEVELS * CORNER_COUNT + EDGE_LEVELS * EDGE_COUNT * 2
                             + CORNER_LEVELS * SCALE_COUNT + LOW_COUNT * LOW_COUNT
                             + NEAR_COUNT * NEAR_COUNT + HALF_COUNT * HALF_SIDES * 2
                             + PULSE_COUNT + HELD_ROWS
                             + 2 * RESET_MODES * RESET_COUNT + 1 + RANDOM_ROWS;

    // what ROW_START does around a reset
    localparam int IGNORED = 0;
    localparam int AT_ONCE = 1;
    localparam int HELD    = 2;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       row_start = 1'b1;
    real        vin = 1.2;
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

    int  conversions = 0;
    int  failures = 0;
    int  conflicts = 0;
    int  valid_rises = 0;
    real valid_rise_time = 0.0;
    real valid_fall_time = 0.0;
    real due_start = 0.0;
    bit  after_release = 1'b0;
    int  last_code = 0;

    daylight_sar_model column (
        .clk       (clk),
        .rst_n     (rst_n),
        .row_start (row_start),
        .trim      (4'd0),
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

    always #(PERIOD / 2) clk = !clk;

    // monitors
    always @(posedge conflict)
        conflicts++;

    always @(posedge valid) begin
        valid_rises++;
        valid_rise_time = $realtime;
    end

    always @(negedge valid)
        valid_fall_time = $realtime;

    // Reference transfer of the ideal column. Conversion 1 puts the MSB plate at VREFN
    // undecided, then decides bits 8 to 0 and the half unit, {d1[8:0], half}.
    function automatic logic [9:0] first_decisions(input real vrst);
        logic [9:0] decisions;
        real level = vrst - 0.2;
        for (int k = 0; k < 10; k++) begin
            decisions[9 - k] = level > VTH;
            if (decisions[9 - k])
                level -= 0.1 / (2.0 ** k);
            else
                level += 0.1 / (2.0 ** k);
        end
        return decisions;
    endfunction

    function automatic real first_residue(input real vrst);
        logic [9:0] decisions = first_decisions(vrst);
        real level = vrst - 0.2;
        for (int k = 0; k < 10; k++)
            if (decisions[9 - k])
                level -= 0.1 / (2.0 ** k);
            else
                level += 0.1 / (2.0 ** k);
        return level - VTH;
    endfunction

    function automatic bit read_as_below(input real vrst);
        return first_decisions(vrst) == 10'd0;
    endfunction

    function automatic int plain_code(input real vrst, input real vsig);
        real residue = first_residue(vrst);
        real steps = $floor((vrst - vsig - residue) / LSB);
        if (steps < 0.0)
            return 0;
        if (steps > 1023.0)
            return 1023;
        return int'(steps);
    endfunction

    function automatic int expected_code(input real vrst, input real vsig);
        return read_as_below(vrst) ? 1023 : plain_code(vrst, vsig);
    endfunction

    // Inputs are kept at least 5 % of a step from any decision threshold, so that the
    // model never has to resolve a tie.
    function automatic real clear_reset(input real vrst);
        real place = (vrst - VTH) / STEP;
        real part = place - $floor(place);
        if (part < 0.05)
            return vrst + (0.05 - part) * STEP;
        if (part > 0.95)
            return vrst - (part - 0.95) * STEP;
        return vrst;
    endfunction

    function automatic real centred_reset(input real vrst);
        return VTH + ($floor((vrst - VTH) / STEP) + 0.5) * STEP;
    endfunction

    // the nearest reset level at which the half-unit decision changes
    function automatic real half_unit_edge(input real vrst);
        return VTH + ($floor((vrst - VTH) / LSB) + 0.5) * LSB;
    endfunction

    function automatic real clear_signal(input real vrst, input real vsig);
        real residue = first_residue(vrst);
        real place = (vrst - vsig - residue) / LSB;
        real part = place - $floor(place);
        if (part < 0.05)
            return vsig - (0.05 - part) * LSB;
        if (part > 0.95)
            return vsig + (part - 0.95) * LSB;
        return vsig;
    endfunction

    // signal level for a code, in the middle of its step or just either side of its edge
    function automatic real signal_for(input real vrst, input real steps);
        return vrst - first_residue(vrst) - steps * LSB;
    endfunction

    function automatic real distance(input real a, input real b);
        return a > b ? a - b : b - a;
    endfunction

    // Icarus loses what a task writes to an inout string, so the reasons of the row in
    // progress are kept here. Rows never overlap.
    string reasons;
    int    reason_count;

    task automatic note(input string reason);
        reason_count++;
        if (reason_count == 1)
            reasons = reason;
        else if (reason_count <= 4)
            reasons = {reasons, "; ", reason};
        else if (reason_count == 5)
            reasons = {reasons, "; and more"};
    endtask

    task automatic finish_row(input string what, input real vrst, input real vsig,
                              input int expected, input int got);
        string wanted;
        conversions++;
        if (reason_count != 0) begin
            failures++;
            if (expected < 0)
                wanted = "no valid";
            else
                wanted = $sformatf("%0d", expected);
            $display("FAIL %s: vrst %.6f V, vsig %.6f V, dV %.6f V, expected %s, got %0d (%s)",
                     what, vrst, vsig, vrst - vsig, wanted, got, reasons);
        end
    endtask

    // Sample, eq, plate activity and valid against the row table, in the middle of the
    // high (late = 0) or low (late = 1) phase of cycle n. The MSB plate sits at VREFN from
    // the falling edge of c0 until the plates return to VCM.
    task automatic check_phase(input int n, input bit late);
        logic  want_sample, want_eq, want_plates, want_half, want_msb, want_valid;
        string phase;
        if (late)
            phase = $sformatf("c%0d low", n);
        else
            phase = $sformatf("c%0d high", n);
        if (!late) begin
            want_sample = n == 0 || n == 11 || n == 12 || n == 24;
            want_eq     = n == 0 || (n >= 11 && n <= 13) || n == 24;
            want_plates = (n >= 1 && n <= 12) || (n >= 15 && n <= 23);
            want_half   = n == 11 || n == 12;
            want_msb    = n >= 1 && n <= 12;
            want_valid  = n == 24;
        end else begin
            want_sample = n == 10 || n == 11 || n >= 23;
            want_eq     = (n >= 10 && n <= 12) || n >= 23;
            want_plates = n <= 12 || (n >= 14 && n <= 22);
            want_half   = n >= 10 && n <= 12;
            want_msb    = n <= 12;
            want_valid  = n == 23;
        end
        if (sample !== want_sample)
            note($sformatf("sample %b in %s", sample, phase));
        if (eq !== want_eq)
            note($sformatf("eq %b in %s", eq, phase));
        if (((up | dn) != 10'd0) !== want_plates)
            note($sformatf("plates %b/%b in %s", up, dn, phase));
        if ((uph | dnh) !== want_half)
            note($sformatf("half unit %b/%b in %s", uph, dnh, phase));
        if (want_msb && (up[9] !== 1'b0 || dn[9] !== 1'b1))
            note($sformatf("MSB plate %b/%b in %s", up[9], dn[9], phase));
        if (valid !== want_valid)
            note($sformatf("valid %b in %s", valid, phase));
    endtask

    task automatic check_idle();
        if (sample !== 1'b1 || eq !== 1'b1 || up !== 10'd0 || dn !== 10'd0 || uph !== 1'b0
            || dnh !== 1'b0 || valid !== 1'b0)
            note($sformatf("not idle: sample %b eq %b up %b dn %b half %b/%b valid %b",
                           sample, eq, up, dn, uph, dnh, valid));
    endtask

    // One row from its c0 edge to the low phase of c24. It starts from idle unless
    // row_start is already high. A row that is chained, or the first after a reset, must
    // start at the first edge that may take it. pulse_at raises row_start once more in
    // the low phase of that cycle, held keeps it high through the row, and next_start is
    // left on row_start in c24 for a back-to-back row. vin_after goes onto VIN at the
    // second fall of SAMPLE, as the next pixel's reset level would.
    task automatic row(input string what, input real vrst, input real vsig,
                       input real vin_after = -1.0, input int pulse_at = -1,
                       input bit held = 1'b0, input bit next_start = 1'b0);
        logic [9:0] decisions;
        logic [8:0] d1;
        logic       half;
        int         expected, plain, got;
        int         rises, conflicts_before;
        real        start;
        bit         forced, chained;

        reasons = "";
        reason_count = 0;
        expected = expected_code(vrst, vsig);
        plain = plain_code(vrst, vsig);
        decisions = first_decisions(vrst);
        d1 = decisions[9:1];
        half = decisions[0];
        forced = read_as_below(vrst);
        got = -1;
        rises = valid_rises;
        conflicts_before = conflicts;

        vin = vrst;
        chained = row_start;
        if (!row_start) begin
            @(negedge clk);
            #10 row_start = 1'b1;
        end
        @(posedge clk);
        start = $realtime;
        if ((chained || after_release) && start > due_start + 0.5)
            note($sformatf("row started %.1f ns late", start - due_start));
        after_release = 1'b0;
        due_start = start + 25.0 * PERIOD;

        for (int n = 0; n <= 24; n++) begin
            if (n > 0)
                @(posedge clk);
            #1 if (!held && (n == 0 || n == pulse_at + 1))
                row_start = 1'b0;

            // high phase
            #9 check_phase(n, 1'b0);
            if (n < 23 && dcds !== 10'(last_code))
                note($sformatf("dcds %0d in c%0d high", dcds, n));
            if (n == 10 && (up !== {1'b0, ~d1} || dn !== {1'b1, d1}))
                note($sformatf("conversion 1 plates %b/%b", up, dn));
            if (n == 11 && (up !== {1'b0, d1} || dn !== {1'b1, ~d1}))
                note($sformatf("reversed plates %b/%b", up, dn));
            if (n == 11 && (uph !== half || dnh !== !half))
                note($sformatf("reversed half unit %b/%b after decision %b", uph, dnh, half));
            if (n == 23 && !forced
                && (up !== {10'(plain) & 10'h3fe} || dn !== {~10'(plain) & 10'h3fe}))
                note($sformatf("conversion 2 plates %b/%b", up, dn));

            // low phase
            #20 check_phase(n, 1'b1);
            if (n == 0)
                vin = vsig;
            if (n == 12)
                vin = vin_after < 0.0 ? vrst : vin_after;
            if (n == 12 && (up !== {1'b0, d1} || dn !== {1'b1, ~d1}))
                note($sformatf("reversed plates %b/%b in c12", up, dn));
            if (n == 12 && (uph !== half || dnh !== !half))
                note($sformatf("reversed half unit %b/%b in c12", uph, dnh));
            if (n < 23 && dcds !== 10'(last_code))
                note($sformatf("dcds %0d in c%0d low", dcds, n));
            if (n == 23)
                got = int'(dcds);
            if (n == pulse_at)
                row_start = 1'b1;
            if (n == 24) begin
                if (dcds !== 10'(got))
                    note("dcds changed in c24");
                row_start = next_start;
            end
        end

        if (got != expected)
            note("code");
        if (!next_start) begin
            @(posedge clk);
            #10 check_idle();
            #20 check_idle();
        end

        if (valid_rises - rises != 1)
            note($sformatf("%0d valid pulses", valid_rises - rises));
        else if (distance(valid_rise_time, start + 23.5 * PERIOD) > 0.5
                 || distance(valid_fall_time, valid_rise_time + PERIOD) > 0.5)
            note($sformatf("valid from %.1f to %.1f ns after c0",
                           valid_rise_time - start, valid_fall_time - start));
        if (conflicts != conflicts_before)
            note("up and dn both high");
        last_code = got;
        finish_row(what, vrst, vsig, expected, got);
    endtask

    task automatic check_reset_values(input string when);
        if (sample !== 1'b0 || eq !== 1'b1 || up !== 10'd0 || dn !== 10'd0 || uph !== 1'b0
            || dnh !== 1'b0 || dcds !== 10'd0 || valid !== 1'b0)
            note($sformatf("%s: sample %b eq %b up %b dn %b half %b/%b dcds %b valid %b",
                           when, sample, eq, up, dn, uph, dnh, dcds, valid));
    endtask

    task automatic hold_reset(input int cycles);
        #1 check_reset_values("at reset");
        repeat (cycles) begin
            @(negedge clk);
            #10 check_reset_values("in reset");
            @(posedge clk);
            #10 check_reset_values("in reset");
        end
    endtask

    task automatic check_release(input int edges, input bit late);
        logic want_sample;
        want_sample = edges == 3 || (edges == 2 && late);
        if (sample !== want_sample || eq !== 1'b1 || up !== 10'd0 || dn !== 10'd0
            || uph !== 1'b0 || dnh !== 1'b0 || dcds !== 10'd0 || valid !== 1'b0)
            note($sformatf({"edge %0d after release, %s: sample %b eq %b up %b dn %b",
                            " half %b/%b dcds %0d valid %b"}, edges, late ? "low" : "high",
                           sample, eq, up, dn, uph, dnh, dcds, valid));
    endtask

    // RST_N rises late in a low phase, as from the row generator, or early in a high
    // phase. SAMPLE must rise at the falling edge after the second rising edge that
    // follows, and no row may start before the fourth. Returns in the high phase after
    // the third.
    task automatic release_reset(input bit in_high_phase);
        if (in_high_phase) begin
            @(posedge clk);
            #5 rst_n = 1'b1;
        end else begin
            @(negedge clk);
            #10 rst_n = 1'b1;
        end
        for (int edges = 1; edges <= 3; edges++) begin
            @(posedge clk);
            #10 check_release(edges, 1'b0);
            if (edges < 3)
                #20 check_release(edges, 1'b1);
        end
        due_start = $realtime + PERIOD - 10.0;
        after_release = 1'b1;
    endtask

    // A row that RST_N stops in the high phase of cycle stop_at. The outputs must clear at
    // once and stay cleared through reset, and no VALID may follow. With IGNORED,
    // row_start is high through the release and dropped before the fourth rising edge,
    // and the logic must stay idle. With AT_ONCE or HELD the next row follows at once.
    task automatic reset_row(input string what, input real vrst, input real vsig,
                             input int stop_at, input int after, input bit in_high_phase);
        int rises, conflicts_before;

        reasons = "";
        reason_count = 0;
        rises = valid_rises;
        conflicts_before = conflicts;
        vin = vrst;
        @(negedge clk);
        #10 row_start = 1'b1;
        @(posedge clk);
        #1 row_start = after == HELD;
        for (int n = 0; n < stop_at; n++) begin
            if (n == 0)
                @(negedge clk);
            else begin
                @(posedge clk);
                @(negedge clk);
            end
            #10 if (n == 0) vin = vsig;
        end
        if (stop_at > 0)
            @(posedge clk);
        #12 rst_n = 1'b0;
        hold_reset(2);

        vin = vrst;
        if (after == IGNORED)
            row_start = 1'b1;
        release_reset(in_high_phase);
        if (after == IGNORED) begin
            row_start = 1'b0;
            after_release = 1'b0;
            repeat (30) begin
                @(posedge clk);
                #10 check_idle();
                #20 check_idle();
            end
        end

        if (dcds !== 10'd0)
            note($sformatf("dcds %0d after reset", dcds));
        if (valid_rises != rises)
            note($sformatf("%0d valid pulses", valid_rises - rises));
        if (conflicts != conflicts_before)
            note("up and dn both high");
        last_code = 0;
        finish_row(what, vrst, vsig, -1, int'(dcds));
    endtask

    initial begin
        longint unsigned state;
        real vrst, vsig, next_vrst, dv;
        real levels [CORNER_LEVELS];
        real random_reset [RANDOM_ROWS + 1];
        real random_signal [RANDOM_ROWS];

        levels = '{centred_reset(1.1), centred_reset(1.25), centred_reset(1.4 - STEP)};

        // power-up reset with row_start already high
        reasons = "";
        reason_count = 0;
        vin = levels[0];
        #1 rst_n = 1'b0;
        hold_reset(1);
        release_reset(1'b0);
        if (valid_rises != 0)
            note($sformatf("%0d valid pulses", valid_rises));
        finish_row("power-up reset", levels[0], levels[0], -1, int'(dcds));

        // every corner code at three reset levels, back to back within a level
        for (int level = 0; level < CORNER_LEVELS; level++) begin
            vrst = levels[level];
            for (int i = 0; i < CORNER_COUNT; i++)
                row($sformatf("code %0d", corner_codes[i]), vrst,
                    signal_for(vrst, corner_codes[i] + 0.5), vrst, -1, 1'b0,
                    i < CORNER_COUNT - 1);
        end

        // each side of the code edges, from idle
        for (int level = 0; level < EDGE_LEVELS; level++) begin
            vrst = levels[2 * level];
            for (int i = 0; i < EDGE_COUNT; i++) begin
                row($sformatf("below edge %0d", edge_codes[i]), vrst,
                    signal_for(vrst, edge_codes[i] - 0.02));
                row($sformatf("above edge %0d", edge_codes[i]), vrst,
                    signal_for(vrst, edge_codes[i] + 0.02));
            end
        end

        // full scale and below zero
        for (int level = 0; level < CORNER_LEVELS; level++)
            for (int i = 0; i < SCALE_COUNT; i++)
                row($sformatf("dV %.4f V", scale_dv[i]), levels[level],
                    levels[level] - scale_dv[i]);

        // Reset level below and just above the threshold. Within half an LSB above it
        // every decision of conversion 1 is 0, so the row reads as below it.
        for (int level = 0; level < LOW_COUNT; level++)
            for (int i = 0; i < LOW_COUNT; i++)
                row("reset below threshold", low_reset[level],
                    low_reset[level] - low_reset_dv[i]);
        for (int level = 0; level < NEAR_COUNT; level++)
            for (int i = 0; i < NEAR_COUNT; i++)
                row(read_as_below(near_reset[level]) ? "reset within LSB/2 above threshold"
                                                     : "reset just above threshold",
                    near_reset[level],
                    clear_signal(near_reset[level], near_reset[level] - near_reset_dv[i]));

        // residue before the half-unit decision either side of zero
        for (int level = 0; level < HALF_COUNT; level++)
            for (int side = 0; side < HALF_SIDES; side++) begin
                vrst = half_unit_edge(half_reset[level]) + half_side[side];
                row($sformatf("half unit decided %0d, bottom of code %0d", side,
                              half_codes[level]),
                    vrst, signal_for(vrst, half_codes[level] + 0.02));
                row($sformatf("half unit decided %0d, top of code %0d", side,
                              half_codes[level]),
                    vrst, signal_for(vrst, half_codes[level] + 0.98));
            end

        // row_start again in mid-row
        for (int i = 0; i < PULSE_COUNT; i++) begin
            vrst = levels[i % CORNER_LEVELS];
            row($sformatf("row_start in c%0d", pulse_cycles[i]), vrst,
                signal_for(vrst, 300.5 + 41 * i), vrst, pulse_cycles[i]);
        end

        // row_start held high through a run of rows
        for (int i = 0; i < HELD_ROWS; i++) begin
            vrst = levels[i % CORNER_LEVELS];
            next_vrst = levels[(i + 1) % CORNER_LEVELS];
            row("row_start held high", vrst, signal_for(vrst, 85 * i + 7.5), next_vrst,
                -1, 1'b1, i < HELD_ROWS - 1);
        end

        // rst_n in mid-row, then a row
        for (int mode = 0; mode < RESET_MODES; mode++)
            for (int i = 0; i < RESET_COUNT; i++) begin
                vrst = levels[i % CORNER_LEVELS];
                reset_row($sformatf("rst_n in c%0d, %s", reset_cycles[i], reset_modes[mode]),
                          vrst, signal_for(vrst, 600.5), reset_cycles[i], mode, (i + mode) % 2);
                row($sformatf("row after rst_n in c%0d, %s", reset_cycles[i], reset_modes[mode]),
                    vrst, signal_for(vrst, 200.5 + 100 * i), vrst, -1, mode == HELD);
            end

        // random rows, mostly back to back
        state = seed_state(7, 11);
        for (int i = 0; i <= RANDOM_ROWS; i++) begin
            state = next_state(state);
            random_reset[i] = clear_reset(1.1 + 0.3 * uniform(state));
        end
        for (int i = 0; i < RANDOM_ROWS; i++) begin
            state = next_state(state);
            dv = -0.02 + 0.84 * uniform(state);
            random_signal[i] = clear_signal(random_reset[i], random_reset[i] - dv);
        end
        for (int i = 0; i < RANDOM_ROWS; i++)
            row($sformatf("random row %0d", i), random_reset[i], random_signal[i],
                random_reset[i + 1], -1, 1'b0, i % 8 != 7 && i < RANDOM_ROWS - 1);

        $display("failures = %0d", failures);
        $display("conversions = %0d", conversions);
        $display("planned = %0d", PLANNED);
        // A failed conversion is a figure. Fewer or more conversions than planned mean
        // the bench itself broke, so that is fatal.
        if (conversions != PLANNED)
            $fatal(1, "checked %0d conversions of %0d planned", conversions, PLANNED);
        $finish;
    end

    initial begin
        #2_000_000;
        $fatal(1, "bench timed out after %0d conversions", conversions);
    end

endmodule
