`timescale 1ns / 1ps

module wta8_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd_n,
    input  logic [7:0] comp,
    input  logic       dark,
    output logic [2:0] code,
    output logic       valid
);

    logic       clear_n;
    logic       single;
    logic [2:0] index;

    // reset and power-down share one asynchronous clear
    assign clear_n = rst_n & pd_n;

    // exactly one comparator high
    assign single = (comp != 8'd0) && ((comp & (comp - 8'd1)) == 8'd0);

    // one-hot to binary
    always_comb begin
        index = 3'd0;
        for (int i = 0; i < 8; i++)
            if (comp[i])
                index = index | 3'(i);
    end

    // sampled on the falling edge because the comparator latches change just after the rising one
    always_ff @(negedge clk or negedge clear_n) begin
        if (!clear_n) begin
            code  <= 3'd0;
            valid <= 1'b0;
        end else begin
            valid <= single && !dark;
            if (single && !dark)
                code <= index;
        end
    end

endmodule
