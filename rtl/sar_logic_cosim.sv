`timescale 1ns/1ps

// ivlng (ngspice 45) mishandles a port wider than 32 bits, so the outputs
// leave in two vectors: the analog controls and the code.
module sar_logic_cosim (
    input  logic [3:0]  din,
    output logic [23:0] controls,
    output logic [10:0] code
);

    sar_logic logic_core (
        .clk       (din[0]),
        .rst_n     (din[1]),
        .row_start (din[2]),
        .cmp       (din[3]),
        .sample    (controls[0]),
        .eq        (controls[1]),
        .up        (controls[11:2]),
        .dn        (controls[21:12]),
        .uph       (controls[22]),
        .dnh       (controls[23]),
        .dcds      (code[9:0]),
        .valid     (code[10])
    );

endmodule
