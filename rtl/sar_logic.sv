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

    localparam int LAST_CYCLE = 24;

    logic       busy;
    logic [4:0] cycle;
    logic       vsig_close;
    logic       track;
    logic [9:1] d1;
    logic [9:1] d2;

    // row counter
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy  <= 1'b0;
            cycle <= 5'd0;
        end else if (row_start && (!busy || cycle == LAST_CYCLE)) begin
            busy  <= 1'b1;
            cycle <= 5'd0;
        end else if (busy && cycle == LAST_CYCLE) begin
            busy  <= 1'b0;
            cycle <= 5'd0;
        end else if (busy) begin
            cycle <= cycle + 5'd1;
        end
    end

    // The sampler opens at the rising edge of c14, half a cycle before the plates
    // return, to keep the plate step out of the column.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            vsig_close <= 1'b0;
        else
            vsig_close <= busy && cycle == 5'd13;
    end

    assign sample = track && !vsig_close;
    assign eq     = track;

    // sampler and equaliser
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            track <= 1'b1;
        else if (busy && (cycle == 5'd1 || cycle == 5'd14))
            track <= 1'b0;
        else if (busy && (cycle == 5'd11 || cycle == LAST_CYCLE))
            track <= 1'b1;
    end

    // decisions and plates
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            d1 <= 9'd0;
            d2 <= 9'd0;
            up <= 10'd0;
            dn <= 10'd0;
        end else if (busy) begin
            for (int i = 0; i < 10; i++) begin
                if (cycle == 11 - i || cycle == 24 - i) begin
                    up[i] <= !cmp;
                    dn[i] <= cmp;
                end
            end

            // bit 0 of each conversion is used straight from cmp
            for (int i = 1; i < 10; i++) begin
                if (cycle == 11 - i)
                    d1[i] <= cmp;
                if (cycle == 24 - i)
                    d2[i] <= cmp;
            end

            // reversal after the last reset decision
            if (cycle == 5'd11) begin
                up <= {1'b0, d1[8:1], cmp};
                dn <= {1'b1, ~d1[8:1], !cmp};
            end

            if (cycle == 5'd14 || cycle == LAST_CYCLE) begin
                up <= 10'd0;
                dn <= 10'd0;
            end
        end
    end

    // output register
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dcds  <= 10'd0;
            valid <= 1'b0;
        end else begin
            valid <= busy && cycle == LAST_CYCLE;
            if (busy && cycle == LAST_CYCLE)
                dcds <= d1[9] ? ~{d2[9:1], cmp} : 10'h3ff;
        end
    end

endmodule
