`timescale 1ns / 1ps

module wta8_model (
    input  real        in0, in1, in2, in3, in4, in5, in6, in7,
    input  logic       clk,
    input  logic       rst_n,
    input  logic [5759:0] mismatch,
    output logic [2:0] code,
    output logic       valid,
    output real        u0, u1, u2, u3, u4, u5, u6, u7,
    output real        dhi, dlo, thr
);
    real ua0, ua1, ua2, ua3, ua4, ua5, ua6, ua7, vca;
    real ub0, ub1, ub2, ub3, ub4, ub5, ub6, ub7, vcb;
    real vc;
    logic [7:0] comp;

    // mismatch, 90 reals of 64 bits: threshold shifts of the main array, replica a and replica b (24 each,
    // see lazzaro_array), the relative error of each replica source (a0 to a7, b0 to b7), and the offsets
    // of the upper and lower level paths in volts; all zero is the nominal block
    function automatic real draw(input logic [5759:0] bits, input int index);
        return $bitstoreal(bits[64 * index +: 64]);
    endfunction

    // main array, every pin with its pedestal
    lazzaro_array main (
        .i0(in0 + wta8_params::PEDESTAL), .i1(in1 + wta8_params::PEDESTAL), .i2(in2 + wta8_params::PEDESTAL), .i3(in3 + wta8_params::PEDESTAL),
        .i4(in4 + wta8_params::PEDESTAL), .i5(in5 + wta8_params::PEDESTAL), .i6(in6 + wta8_params::PEDESTAL), .i7(in7 + wta8_params::PEDESTAL),
        .shifts(mismatch[1535:0]),
        .u0(u0), .u1(u1), .u2(u2), .u3(u3), .u4(u4), .u5(u5), .u6(u6), .u7(u7), .v(vc)
    );

    // replicas, fed with the characteristic list as built
    lazzaro_array replica_a (
        .i0(wta8_params::REPLICA_A0 * (1.0 + draw(mismatch, 72))), .i1(wta8_params::REPLICA_A1 * (1.0 + draw(mismatch, 73))),
        .i2(wta8_params::REPLICA_A2 * (1.0 + draw(mismatch, 74))), .i3(wta8_params::REPLICA_A3 * (1.0 + draw(mismatch, 75))),
        .i4(wta8_params::REPLICA_A4 * (1.0 + draw(mismatch, 76))), .i5(wta8_params::REPLICA_A5 * (1.0 + draw(mismatch, 77))),
        .i6(wta8_params::REPLICA_A6 * (1.0 + draw(mismatch, 78))), .i7(wta8_params::REPLICA_A7 * (1.0 + draw(mismatch, 79))),
        .shifts(mismatch[3071:1536]),
        .u0(ua0), .u1(ua1), .u2(ua2), .u3(ua3), .u4(ua4), .u5(ua5), .u6(ua6), .u7(ua7), .v(vca)
    );

    lazzaro_array replica_b (
        .i0(wta8_params::REPLICA_B0 * (1.0 + draw(mismatch, 80))), .i1(wta8_params::REPLICA_B1 * (1.0 + draw(mismatch, 81))),
        .i2(wta8_params::REPLICA_B2 * (1.0 + draw(mismatch, 82))), .i3(wta8_params::REPLICA_B3 * (1.0 + draw(mismatch, 83))),
        .i4(wta8_params::REPLICA_B4 * (1.0 + draw(mismatch, 84))), .i5(wta8_params::REPLICA_B5 * (1.0 + draw(mismatch, 85))),
        .i6(wta8_params::REPLICA_B6 * (1.0 + draw(mismatch, 86))), .i7(wta8_params::REPLICA_B7 * (1.0 + draw(mismatch, 87))),
        .shifts(mismatch[4607:3072]),
        .u0(ub0), .u1(ub1), .u2(ub2), .u3(ub3), .u4(ub4), .u5(ub5), .u6(ub6), .u7(ub7), .v(vcb)
    );

    decision_level levels (
        .a0(ua0), .a1(ua1), .a2(ua2), .a3(ua3), .a4(ua4), .a5(ua5), .a6(ua6), .a7(ua7),
        .b1(ub1), .b2(ub2), .b3(ub3), .b4(ub4), .b5(ub5), .b6(ub6), .b7(ub7),
        .upper_offset(draw(mismatch, 88)), .lower_offset(draw(mismatch, 89)),
        .dhi(dhi), .dlo(dlo), .thr(thr)
    );

    comparator_row comparators (
        .clk(clk), .u0(u0), .u1(u1), .u2(u2), .u3(u3), .u4(u4), .u5(u5), .u6(u6), .u7(u7),
        .thr(thr), .q(comp)
    );

    wta8_logic logic_block (.clk(clk), .rst_n(rst_n), .comp(comp), .code(code), .valid(valid));

endmodule
