`timescale 1ns / 1ps

module comparator_row (
    input  logic       clk,
    input  logic       enable,
    input  real        u0, u1, u2, u3, u4, u5, u6, u7, udark,
    input  real        thr,
    output logic [7:0] q,
    output logic       qdark
);

    // ideal decisions, latched on the rising edge and held through the low phase; a disabled row is not
    // clocked and holds no decision
    always_ff @(posedge clk or negedge enable)
        if (!enable)
            {qdark, q} <= '0;
        else
            {qdark, q} <= {udark > thr, u7 > thr, u6 > thr, u5 > thr, u4 > thr, u3 > thr, u2 > thr, u1 > thr,
                           u0 > thr};

endmodule
