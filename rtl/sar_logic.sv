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
    logic [9:1] d1;
    logic [9:1] d2;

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

    assign up = vcm_return ? 10'd0 : up_held;
    assign dn = vcm_return ? 10'd0 : dn_held;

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
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            d1      <= 9'd0;
            d2      <= 9'd0;
            up_held <= 10'd0;
            dn_held <= 10'd0;
        end else if (busy) begin
            for (int i = 0; i < 10; i++) begin
                if (cycle == 10 - i || cycle == LAST_DECISION - i) begin
                    up_held[i] <= !cmp;
                    dn_held[i] <= cmp;
                end
            end

            // bit 0 of each conversion is used straight from cmp
            for (int i = 1; i < 10; i++) begin
                if (cycle == 10 - i)
                    d1[i] <= cmp;
                if (cycle == LAST_DECISION - i)
                    d2[i] <= cmp;
            end

            // reversal after the last reset decision
            if (cycle == 5'd10) begin
                up_held <= {1'b0, d1[8:1], cmp};
                dn_held <= {1'b1, ~d1[8:1], !cmp};
            end

            if (cycle == 5'd13 || cycle == LAST_DECISION) begin
                up_held <= 10'd0;
                dn_held <= 10'd0;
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
                dcds <= d1[9] ? ~{d2[9:1], cmp} : 10'h3ff;
        end
    end

endmodule
