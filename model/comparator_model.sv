`timescale 1ns/1ps

// Preamplifier and latch: the latch evaluates at the rising clock edge and its set-reset
// stage holds the decision until the next one. Offset is input-referred, one draw a
// column; noise is one draw a decision. RST_N low holds the latch clock low, so the
// last decision is kept.
module comparator_model (
    input  logic clk,
    input  logic rst_n,
    input  real  top,
    input  real  vth,
    input  int   column,
    output logic cmp
);

    import model_random::*;

    localparam int COLUMNS = 256;

    real offset [COLUMNS];
    real noise_rms;
    int  noise_on;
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
        int fd, seed, count, columns;
        real value;
        for (int i = 0; i < COLUMNS; i++)
            offset[i] = 0.0;
        noise_rms = 0.0;
        noise_on  = 0;
        seed      = 1;
        if ($value$plusargs("model_dir=%s", dir)) begin
            fd = $fopen({dir, "/comparator.txt"}, "r");
            if (fd == 0) $fatal(1, "comparator_model: no %s/comparator.txt", dir);
            count = $fscanf(fd, "%d %f", columns, noise_rms);
            if (count != 2 || columns < 1 || columns > COLUMNS)
                $fatal(1, "comparator_model: bad header in comparator.txt");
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
        if ($value$plusargs("seed=%d", seed)) ;
        state = seed_state(seed, 2);
        cmp   = 1'b0;
    end

    always @(posedge clk) begin
        real noise;
        noise = (noise_on != 0) ? noise_rms * draw() : 0.0;
        if (rst_n)
            cmp <= top + offset[column] + noise > vth;
    end

endmodule
