`timescale 1ns/1ps

module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       row_start,
    input  logic       cmp,
    output logic       sample,
    output logic       eq,
    output logic [9:0] up,
    output logic [9:0] dn,
    output logic       uph,
    output logic       dnh,
    output logic [9:0] dcds,
    output logic       valid
);

    localparam int LAST_DECISION = 23;
    localparam int LAST_CYCLE    = 24;

    logic [2:0] released;
    logic       busy;
    logic [4:0] cycle;
    logic       vcm_return;
    logic [9:0] up_held;
    logic [9:0] dn_held;
    logic       uph_held;
    logic       dnh_held;
    logic [8:0] d1;
    logic [9:1] d2;
    logic       below_vth;

    // reset release
    // ROW_START is ignored until released[2], a cycle after the sampler closes, so the
    // first row after reset samples VRST for two cycles like a row that follows another.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            released <= 3'b000;
        else
            released <= {released[1:0], 1'b1};
    end

    // row counter
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy  <= 1'b0;
            cycle <= 5'd0;
        end else if (row_start && released[2] && (!busy || cycle == LAST_CYCLE)) begin
            busy  <= 1'b1;
            cycle <= 5'd0;
        end else if (busy && cycle == LAST_CYCLE) begin
            busy  <= 1'b0;
            cycle <= 5'd0;
        end else if (busy) begin
            cycle <= cycle + 5'd1;
        end
    end

    // The plates leave the reversed pattern at the rising edge of c13, a whole
    // cycle before conversion 2 decides its MSB, and half a cycle after the
    // sampler has opened so that the step stays out of the column.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            vcm_return <= 1'b0;
        else
            vcm_return <= busy && cycle == 5'd12;
    end

    assign up  = vcm_return ? 10'd0 : up_held;
    assign dn  = vcm_return ? 10'd0 : dn_held;
    assign uph = vcm_return ? 1'b0 : uph_held;
    assign dnh = vcm_return ? 1'b0 : dnh_held;

    // sampler and equaliser
    // SAMPLE is low in reset so that the sampler's boost capacitor charges.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sample <= 1'b0;
            eq     <= 1'b1;
        end else if (!busy) begin
            sample <= released[1];
        end else begin
            if (cycle == 5'd0 || cycle == 5'd12)
                sample <= 1'b0;
            else if (cycle == 5'd10 || cycle == LAST_DECISION)
                sample <= 1'b1;

            if (cycle == 5'd0 || cycle == 5'd13)
                eq <= 1'b0;
            else if (cycle == 5'd10 || cycle == LAST_DECISION)
                eq <= 1'b1;
        end
    end

    // decisions and plates
    // Conversion 1 takes its MSB as known, since the reset level sits above VTH. The MSB
    // plate is sent to VREFN at the edge that opens the sampler, and the analog top delays
    // its move by about 2 ns so that it stays out of the sampled charge. Bits 8 to 0 are
    // decided in c1 to c9 and the half unit in c10. A reset level below VTH, or less than
    // half an LSB above it, leaves every one of them 0.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            d1        <= 9'd0;
            d2        <= 9'd0;
            below_vth <= 1'b0;
            up_held   <= 10'd0;
            dn_held   <= 10'd0;
            uph_held  <= 1'b0;
            dnh_held  <= 1'b0;
        end else if (busy) begin
            if (cycle == 5'd0) begin
                up_held[9] <= 1'b0;
                dn_held[9] <= 1'b1;
            end

            for (int i = 0; i < 9; i++) begin
                if (cycle == 9 - i) begin
                    d1[i]      <= cmp;
                    up_held[i] <= !cmp;
                    dn_held[i] <= cmp;
                end
            end

            // bit 0 of conversion 2 is used straight from cmp
            for (int i = 0; i < 10; i++) begin
                if (cycle == LAST_DECISION - i) begin
                    up_held[i] <= !cmp;
                    dn_held[i] <= cmp;
                end
            end
            for (int i = 1; i < 10; i++)
                if (cycle == LAST_DECISION - i)
                    d2[i] <= cmp;

            // reversal after the half-unit decision, the MSB plate kept at VREFN
            if (cycle == 5'd10) begin
                up_held   <= {1'b0, d1};
                dn_held   <= {1'b1, ~d1};
                uph_held  <= cmp;
                dnh_held  <= !cmp;
                below_vth <= d1 == 9'd0 && !cmp;
            end

            if (cycle == 5'd13 || cycle == LAST_DECISION) begin
                up_held  <= 10'd0;
                dn_held  <= 10'd0;
                uph_held <= 1'b0;
                dnh_held <= 1'b0;
            end
        end
    end

    // output register
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dcds  <= 10'd0;
            valid <= 1'b0;
        end else begin
            valid <= busy && cycle == LAST_DECISION;
            if (busy && cycle == LAST_DECISION)
                dcds <= below_vth ? 10'h3ff : ~{d2[9:1], cmp};
        end
    end

endmodule
