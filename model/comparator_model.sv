`timescale 1ns/1ps

// Preamplifier and latch: the latch evaluates at the rising clock edge and its set-reset
// stage holds the decision until the next one. Offset is input-referred, one draw a
// column; noise is one draw a decision. The preamplifier does not fully recover from a
// large input within a cycle, so the next decision sees a memory term that leans
// towards the last input, tabulated against it. RST_N low holds the latch clock low, so
// the last decision is kept.
module comparator_model (
    input  logic clk,
    input  logic rst_n,
    input  logic sample,
    input  real  top,
    input  real  vth,
    input  int   column,
    output logic cmp
);

    import model_random::*;

    localparam int COLUMNS = 256;

    real offset [COLUMNS];
    real noise_rms;

    // memory against the last input, with none after no input
    localparam int MEMORY_POINTS = 16;
    real memory_input [MEMORY_POINTS];
    real memory_shift [MEMORY_POINTS];
    int  memory_points;
    real last_input;
    int  noise_on;
    int  decision_noise_on;
    longint unsigned state;

    function automatic real draw();
        longint unsigned first;
        state = next_state(state);
        first = state;
        state = next_state(state);
        return normal(first, state);
    endfunction

    initial begin
        string dir;
        int fd, seed, count, columns, points;
        real value;
        for (int i = 0; i < COLUMNS; i++)
            offset[i] = 0.0;
        noise_rms = 0.0;
        noise_on  = 0;
        memory_points = 0;
        last_input = 0.0;
        seed      = 1;
        if ($value$plusargs("model_dir=%s", dir)) begin
            fd = $fopen({dir, "/comparator.txt"}, "r");
            if (fd == 0) $fatal(1, "comparator_model: no %s/comparator.txt", dir);
            count = $fscanf(fd, "%d %f %d", columns, noise_rms, points);
            if (count != 3 || columns < 1 || columns > COLUMNS || points < 2
                || points > MEMORY_POINTS - 1)
                $fatal(1, "comparator_model: bad header in comparator.txt");
            for (int i = 0; i < 2 * points; i++) begin
                if ($fscanf(fd, "%f", value) != 1)
                    $fatal(1, "comparator_model: comparator.txt ends in the memory table");
                if (i < points)
                    memory_input[i] = value;
                else
                    memory_shift[i - points] = value;
            end
            memory_points = points;
            for (int i = 0; i < columns; i++) begin
                if ($fscanf(fd, "%f", value) != 1)
                    $fatal(1, "comparator_model: comparator.txt ends at column %0d", i);
                offset[i] = value;
            end
            for (int i = columns; i < COLUMNS; i++)
                offset[i] = offset[i % columns];
            $fclose(fd);
        end
        if ($value$plusargs("noise=%d", noise_on)) ;
        // +decision_noise=0 leaves the other noise on, for the SNDR's budget
        decision_noise_on = 1;
        if ($value$plusargs("decision_noise=%d", decision_noise_on)) ;
        if ($value$plusargs("seed=%d", seed)) ;
        state = seed_state(seed, 2);
        cmp   = 1'b0;
    end

    // linear between the table's inputs and through zero, flat beyond its ends
    function automatic real memory(real input_volts);
        real x0, x1, y0, y1;
        if (memory_points < 2)
            return 0.0;
        if (input_volts <= memory_input[0])
            return memory_shift[0];
        if (input_volts >= memory_input[memory_points - 1])
            return memory_shift[memory_points - 1];
        for (int i = 0; i < memory_points - 1; i++) begin
            x0 = memory_input[i];
            y0 = memory_shift[i];
            x1 = memory_input[i + 1];
            y1 = memory_shift[i + 1];
            if (x0 < 0.0 && x1 > 0.0) begin
                if (input_volts < 0.0) begin
                    x1 = 0.0;
                    y1 = 0.0;
                end else begin
                    x0 = 0.0;
                    y0 = 0.0;
                end
            end
            if (input_volts >= x0 && input_volts <= x1)
                return y0 + (y1 - y0) * (input_volts - x0) / (x1 - x0);
        end
        return 0.0;
    endfunction

    always @(posedge clk) begin
        real noise, input_volts;
        noise = (noise_on != 0 && decision_noise_on != 0) ? noise_rms * draw() : 0.0;
        // the input switch holds the preamplifier at VTH while TOP samples
        input_volts = sample ? 0.0 : top - vth;
        if (rst_n) begin
            cmp <= input_volts + offset[column] + noise + memory(last_input) > 0.0;
            last_input = input_volts;
        end
    end

endmodule
