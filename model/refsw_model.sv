`timescale 1ns/1ps

// Three-level bottom-plate switch. The plates settle within the cycle, so the level is
// taken as reached at once; both inputs high would join two references and is flagged.
module refsw_model (
    input  logic up,
    input  logic dn,
    input  real  vrefp,
    input  real  vcm,
    input  real  vrefn,
    output real  plate,
    output logic conflict
);

    always @* begin
        conflict = up && dn;
        if (up && !dn)
            plate = vrefp;
        else if (dn && !up)
            plate = vrefn;
        else
            plate = vcm;
    end

endmodule
