`timescale 1ns/1ps

// The column as real numbers around the unchanged logic. Four steps make one CDS result:
//   1. TOP samples VRST with every plate at VCM. The MSB plate goes to VREFN once the
//      sampler has opened, and conversion 1 decides bits 8 to 0 and the half unit.
//   2. Every plate but the MSB's, the half unit's too, goes to the reference opposite
//      its conversion 1 decision, the MSB plate stays at VREFN, and TOP samples VSIG.
//   3. The plates return to VCM, so TOP = VTH + (VREF - dV) + the first residue + offset.
//   4. Conversion 2 gives D2 and DCDS is its complement.
// VIN, the references and the threshold are real inputs; column picks the mismatch draw.
module daylight_sar_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       row_start,
    input  logic [3:0] trim,
    input  real        vin,
    input  int         column,
    output logic [9:0] dcds,
    output logic       valid,
    output logic       sample,
    output logic       eq,
    output logic [9:0] up,
    output logic [9:0] dn,
    output logic       uph,
    output logic       dnh,
    output logic       cmp,
    output real        top,
    output logic       conflict
);

    real vrefp, vcm, vrefn, vth;
    real top_drive, topl_drive, topl;
    real plate [10];
    real plate_half;
    logic [9:0] plate_conflict;
    logic half_conflict;
    logic msb_request;
    logic msb_dn;
    logic charge_kept;

    initial begin
        string dir;
        int fd, count;
        vcm   = 0.9;
        vrefp = 1.3;
        vrefn = 0.5;
        vth   = 1.06;
        if ($value$plusargs("model_dir=%s", dir)) begin
            fd = $fopen({dir, "/references.txt"}, "r");
            if (fd == 0) $fatal(1, "daylight_sar_model: no %s/references.txt", dir);
            count = $fscanf(fd, "%f %f %f %f", vrefp, vcm, vrefn, vth);
            if (count != 4) $fatal(1, "daylight_sar_model: references.txt holds %0d of 4", count);
            $fclose(fd);
        end
    end

    sar_logic logic_core (
        .clk       (clk),
        .rst_n     (rst_n),
        .row_start (row_start),
        .cmp       (cmp),
        .sample    (sample),
        .eq        (eq),
        .up        (up),
        .dn        (dn),
        .uph       (uph),
        .dnh       (dnh),
        .dcds      (dcds),
        .valid     (valid)
    );

    sampler_model sampler (
        .sample     (sample),
        .vin        (vin),
        .vcm        (vcm),
        .top_drive  (top_drive),
        .topl_drive (topl_drive)
    );

    // MSB request delay
    // The logic moves conversion 1's MSB plate in the edge that opens the sampler, and
    // the analog top holds its rise back about 2 ns. The model has no time, so the rise
    // waits for the array to keep its sampled charge instead, whatever order the
    // simulator gives events of one time step. The fall is not delayed.
    assign msb_request = dn[9];

    always_latch begin
        if (!msb_request)
            msb_dn = 1'b0;
        else if (charge_kept)
            msb_dn = 1'b1;
    end

    refsw_model msb_switch (
        .up       (up[9]),
        .dn       (msb_dn),
        .vrefp    (vrefp),
        .vcm      (vcm),
        .vrefn    (vrefn),
        .plate    (plate[9]),
        .conflict (plate_conflict[9])
    );

    // The other requests reach their switches with no stage between, so that a plate
    // that swaps references in one edge never shows up and dn high together.
    for (genvar i = 0; i < 9; i++) begin : switches
        refsw_model refsw (
            .up       (up[i]),
            .dn       (dn[i]),
            .vrefp    (vrefp),
            .vcm      (vcm),
            .vrefn    (vrefn),
            .plate    (plate[i]),
            .conflict (plate_conflict[i])
        );
    end

    refsw_model half_switch (
        .up       (uph),
        .dn       (dnh),
        .vrefp    (vrefp),
        .vcm      (vcm),
        .vrefn    (vrefn),
        .plate    (plate_half),
        .conflict (half_conflict)
    );

    assign conflict = |plate_conflict || half_conflict;

    cdac_model cdac (
        .sample     (sample),
        .top_drive  (top_drive),
        .topl_drive (topl_drive),
        .vcm        (vcm),
        .b9 (plate[9]), .b8 (plate[8]), .b7 (plate[7]), .b6 (plate[6]), .b5 (plate[5]),
        .b4 (plate[4]), .b3 (plate[3]), .b2 (plate[2]), .b1 (plate[1]), .b0 (plate[0]),
        .bh (plate_half),
        .trim       (trim),
        .column     (column),
        .top        (top),
        .topl       (topl),
        .held       (charge_kept)
    );

    comparator_model comparator (
        .clk    (clk),
        .rst_n  (rst_n),
        .sample (sample),
        .top    (top),
        .vth    (vth),
        .column (column),
        .cmp    (cmp)
    );

endmodule
