`timescale 1ns/1ps

// Top-plate sampler: TOP tracks VIN and TOPL is held at VCM while SAMPLE is high. The
// value each node keeps when SAMPLE falls carries the switch's charge injection and a
// kT/C draw. The draw is made when SAMPLE rises, which is the same in distribution and
// keeps the held value a plain function of VIN.
module sampler_model (
    input  logic sample,
    input  real  vin,
    input  real  vcm,
    output real  top_drive,
    output real  topl_drive
);

    import model_random::*;

    // injection on TOP as a cubic in VIN, volts
    real inj_top [4];
    real inj_topl;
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

    initial begin
        string dir;
        int fd, seed, count;
        real inj0, inj1, inj2, inj3;
        inj_top  = '{0.0, 0.0, 0.0, 0.0};
        inj_topl = 0.0;
        ktc_top  = 0.0;
        ktc_topl = 0.0;
        noise_on = 0;
        seed     = 1;
        if ($value$plusargs("model_dir=%s", dir)) begin
            fd = $fopen({dir, "/sampler.txt"}, "r");
            if (fd == 0) $fatal(1, "sampler_model: no %s/sampler.txt", dir);
            count = $fscanf(fd, "%f %f %f %f %f %f %f", inj0, inj1, inj2, inj3, inj_topl,
                            ktc_top, ktc_topl);
            inj_top = '{inj0, inj1, inj2, inj3};
            if (count != 7) $fatal(1, "sampler_model: sampler.txt holds %0d of 7 values", count);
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
        top_drive  = vin + inj_top[0] + vin * (inj_top[1] + vin * (inj_top[2] + vin * inj_top[3]))
                     + noise_top;
        topl_drive = vcm + inj_topl + noise_topl;
    end

endmodule
