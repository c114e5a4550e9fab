`timescale 1ns/1ps

// Top-plate sampler: TOP tracks VIN and TOPL is held at VCM while SAMPLE is high. The
// value each node keeps once SAMPLE has fallen and the preamplifier has joined TOP is
// VIN or VCM plus a step, tabulated against VIN, that carries the switches' injection
// and the preamplifier's charge, and a kT/C draw. The draw is made when SAMPLE rises,
// which is the same in distribution and keeps the held value a plain function of VIN.
module sampler_model (
    input  logic sample,
    input  real  vin,
    input  real  vcm,
    output real  top_drive,
    output real  topl_drive
);

    import model_random::*;

    // held steps on TOP and TOPL against VIN, volts
    localparam int POINTS = 64;
    real step_top [POINTS];
    real step_topl [POINTS];
    int  points;
    real grid_start;
    real grid_step;
    real ktc_top;
    real ktc_topl;
    int  noise_on;

    real noise_top;
    real noise_topl;
    longint unsigned state;

    function automatic real draw();
        longint unsigned first;
        state = next_state(state);
        first = state;
        state = next_state(state);
        return normal(first, state);
    endfunction

    function automatic real held_step(bit on_top, real volts);
        real position, low, high;
        int  i;
        if (points < 2)
            return 0.0;
        position = (volts - grid_start) / grid_step;
        i = int'($floor(position));
        if (i < 0) i = 0;
        if (i > points - 2) i = points - 2;
        low  = on_top ? step_top[i] : step_topl[i];
        high = on_top ? step_top[i + 1] : step_topl[i + 1];
        return low + (high - low) * (position - i);
    endfunction

    initial begin
        string dir;
        int fd, seed, count;
        real value;
        points   = 0;
        ktc_top  = 0.0;
        ktc_topl = 0.0;
        noise_on = 0;
        seed     = 1;
        if ($value$plusargs("model_dir=%s", dir)) begin
            fd = $fopen({dir, "/sampler.txt"}, "r");
            if (fd == 0) $fatal(1, "sampler_model: no %s/sampler.txt", dir);
            count = $fscanf(fd, "%d %f %f %f %f", points, grid_start, grid_step, ktc_top, ktc_topl);
            if (count != 5 || points < 2 || points > POINTS)
                $fatal(1, "sampler_model: bad header in sampler.txt");
            for (int i = 0; i < 2 * points; i++) begin
                if ($fscanf(fd, "%f", value) != 1)
                    $fatal(1, "sampler_model: sampler.txt ends at value %0d", i);
                if (i < points)
                    step_top[i] = value;
                else
                    step_topl[i - points] = value;
            end
            $fclose(fd);
        end
        if ($value$plusargs("noise=%d", noise_on)) ;
        if ($value$plusargs("seed=%d", seed)) ;
        state      = seed_state(seed, 1);
        noise_top  = 0.0;
        noise_topl = 0.0;
    end

    always @(posedge sample) begin
        if (noise_on != 0) begin
            noise_top  = ktc_top * draw();
            noise_topl = ktc_topl * draw();
        end
    end

    always @* begin
        top_drive  = vin + held_step(1'b1, vin) + noise_top;
        topl_drive = vcm + held_step(1'b0, vin) + noise_topl;
    end

endmodule
