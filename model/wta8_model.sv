`timescale 1ns / 1ps

module wta8_model (
    input  real           in0, in1, in2, in3, in4, in5, in6, in7,
    input  logic          clk,
    input  logic          rst_n,
    input  logic          pd_n,
    input  logic [5951:0] mismatch,
    output logic [2:0]    code,
    output logic          valid,
    output real           u0, u1, u2, u3, u4, u5, u6, u7, udark,
    output real           dhi, dlo, thr,
    input  real           vdd, vss
);
    localparam real SUPPLY_LOW = 1.62;
    localparam real SUPPLY_HIGH = 1.98;

    // mismatch, 93 reals of 64 bits, all zero for the nominal block: threshold shifts of the main array (27, see
    // lazzaro_array), of replica a and of replica b (24 each, the replicas having no dark sense), the relative
    // error of each replica source (a0 to a7, b0 to b7), and the offsets of the upper and lower level paths in volts
    localparam int MAIN = 0;
    localparam int REPLICA_A = 27;
    localparam int REPLICA_B = 51;
    localparam int SOURCES = 75;
    localparam int PATHS = 91;

    function automatic real draw(input logic [5951:0] bits, input int index);
        return $bitstoreal(bits[64 * index +: 64]);
    endfunction

    function automatic real source(input real current, input logic [5951:0] bits, input int index);
        return current * (1.0 + draw(bits, SOURCES + index));
    endfunction

    real ua0, ua1, ua2, ua3, ua4, ua5, ua6, ua7, ua_dark, vca;
    real ub0, ub1, ub2, ub3, ub4, ub5, ub6, ub7, ub_dark, vcb;
    real vc, sensed, tap;
    logic powered;
    logic [7:0] comp;
    logic dark;

    // supply in range and not powered down
    assign powered = pd_n === 1'b1 && vdd - vss >= SUPPLY_LOW && vdd - vss <= SUPPLY_HIGH;

    // main array, every pin and the dark reference with their pedestals; the package's names are written out in port
    // connections, where Icarus does not see an import
    lazzaro_array main (
        .i0(in0 + wta8_params::PEDESTAL), .i1(in1 + wta8_params::PEDESTAL), .i2(in2 + wta8_params::PEDESTAL),
        .i3(in3 + wta8_params::PEDESTAL), .i4(in4 + wta8_params::PEDESTAL), .i5(in5 + wta8_params::PEDESTAL),
        .i6(in6 + wta8_params::PEDESTAL), .i7(in7 + wta8_params::PEDESTAL),
        .idark(wta8_params::DARK_CURRENT + wta8_params::PEDESTAL),
        .shifts(mismatch[64 * MAIN +: 64 * 27]),
        .u0(u0), .u1(u1), .u2(u2), .u3(u3), .u4(u4), .u5(u5), .u6(u6), .u7(u7), .udark(sensed), .v(vc)
    );

    // the dark reference's catch holds a dark udark at most CATCH_V above the divider's tap
    assign udark = sensed < tap + wta8_params::CATCH_V ? sensed : tap + wta8_params::CATCH_V;

    // replicas, fed with the characteristic list as built; they have no dark sense
    lazzaro_array replica_a (
        .i0(source(wta8_params::REPLICA_A0, mismatch, 0)), .i1(source(wta8_params::REPLICA_A1, mismatch, 1)),
        .i2(source(wta8_params::REPLICA_A2, mismatch, 2)), .i3(source(wta8_params::REPLICA_A3, mismatch, 3)),
        .i4(source(wta8_params::REPLICA_A4, mismatch, 4)), .i5(source(wta8_params::REPLICA_A5, mismatch, 5)),
        .i6(source(wta8_params::REPLICA_A6, mismatch, 6)), .i7(source(wta8_params::REPLICA_A7, mismatch, 7)),
        .idark(0.0),
        .shifts({192'd0, mismatch[64 * REPLICA_A +: 64 * 24]}),
        .u0(ua0), .u1(ua1), .u2(ua2), .u3(ua3), .u4(ua4), .u5(ua5), .u6(ua6), .u7(ua7), .udark(ua_dark), .v(vca)
    );

    lazzaro_array replica_b (
        .i0(source(wta8_params::REPLICA_B0, mismatch, 8)), .i1(source(wta8_params::REPLICA_B1, mismatch, 9)),
        .i2(source(wta8_params::REPLICA_B2, mismatch, 10)), .i3(source(wta8_params::REPLICA_B3, mismatch, 11)),
        .i4(source(wta8_params::REPLICA_B4, mismatch, 12)), .i5(source(wta8_params::REPLICA_B5, mismatch, 13)),
        .i6(source(wta8_params::REPLICA_B6, mismatch, 14)), .i7(source(wta8_params::REPLICA_B7, mismatch, 15)),
        .idark(0.0),
        .shifts({192'd0, mismatch[64 * REPLICA_B +: 64 * 24]}),
        .u0(ub0), .u1(ub1), .u2(ub2), .u3(ub3), .u4(ub4), .u5(ub5), .u6(ub6), .u7(ub7), .udark(ub_dark), .v(vcb)
    );

    decision_level levels (
        .a0(ua0), .a1(ua1), .a2(ua2), .a3(ua3), .a4(ua4), .a5(ua5), .a6(ua6), .a7(ua7),
        .b1(ub1), .b2(ub2), .b3(ub3), .b4(ub4), .b5(ub5), .b6(ub6), .b7(ub7),
        .upper_offset(draw(mismatch, PATHS)), .lower_offset(draw(mismatch, PATHS + 1)),
        .dhi(dhi), .dlo(dlo), .thr(thr), .tap(tap)
    );

    comparator_row comparators (
        .clk(clk), .enable(powered),
        .u0(u0), .u1(u1), .u2(u2), .u3(u3), .u4(u4), .u5(u5), .u6(u6), .u7(u7), .udark(udark),
        .thr(thr), .q(comp), .qdark(dark)
    );

    wta8_logic logic_block (
        .clk(clk), .rst_n(rst_n), .pd_n(powered), .comp(comp), .dark(dark), .code(code), .valid(valid)
    );

endmodule
