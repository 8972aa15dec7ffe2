`timescale 1ns / 1ps

module comparator_row (
    input  logic       clk,
    input  real        u0, u1, u2, u3, u4, u5, u6, u7,
    input  real        thr,
    output logic [7:0] q
);

    // ideal decisions, latched on the rising edge and held through the low phase
    always_ff @(posedge clk)
        q <= {u7 > thr, u6 > thr, u5 > thr, u4 > thr, u3 > thr, u2 > thr, u1 > thr, u0 > thr};

endmodule
