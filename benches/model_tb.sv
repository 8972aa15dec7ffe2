`timescale 1ns / 1ps

module model_tb;

    localparam real NA = 1e-9;
    localparam real PERIOD = 10000.0;
    localparam int DARK = 8;

    real in [0:7];
    real u [0:8];
    real supply = wta8_params::VDD;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic pd_n = 1'b1;
    logic [2:0] code;
    logic valid;
    real dhi, dlo, thr;

    wta8_model dut (
        .in0(in[0]), .in1(in[1]), .in2(in[2]), .in3(in[3]), .in4(in[4]), .in5(in[5]), .in6(in[6]), .in7(in[7]),
        .clk(clk), .rst_n(rst_n), .pd_n(pd_n), .mismatch('0), .code(code), .valid(valid),
        .u0(u[0]), .u1(u[1]), .u2(u[2]), .u3(u[3]), .u4(u[4]), .u5(u[5]), .u6(u[6]), .u7(u[7]), .udark(u[DARK]),
        .dhi(dhi), .dlo(dlo), .thr(thr), .vdd(supply), .vss(0.0)
    );

    always #(PERIOD / 2) clk = ~clk;

    // one list in nA, read after three strobes; a dark list's winner is 8, udark
    task automatic apply(input string name, input int winner, input real c0, c1, c2, c3, c4, c5, c6, c7);
        in[0] = c0 * NA; in[1] = c1 * NA; in[2] = c2 * NA; in[3] = c3 * NA;
        in[4] = c4 * NA; in[5] = c5 * NA; in[6] = c6 * NA; in[7] = c7 * NA;
        repeat (3) @(negedge clk);
        #1;
        $display("list %s %0d %0d %0b %.6f %.6f %.6f %.6f %.6f %.6f %.6f %.6f %.6f %.6f %.6f %.6f", name, winner,
                 code, valid, thr, dhi, dlo, u[0], u[1], u[2], u[3], u[4], u[5], u[6], u[7], u[DARK]);
    endtask

    // outputs and decisions two strobes after a change of the power pins
    task automatic power(input string name);
        #1;
        $display("power %s now %0d %0b %b", name, code, valid, {dut.dark, dut.comp});
        repeat (2) @(negedge clk);
        #1;
        $display("power %s later %0d %0b %b", name, code, valid, {dut.dark, dut.comp});
    endtask

    // the levels bench's lists, then power-down and a supply out of range on the upper list
    initial begin
        #(PERIOD * 1.25) rst_n = 1'b1;
        apply("upper", 2, 9, 9, 10, 9, 9, 9, 9, 9);
        apply("lower", 5, 9, 9, 9, 9, 9, 10, 9, 9);
        apply("permuted", 3, 4, 1, 6, 7, 0, 3, 5, 2);
        apply("dim", 6, 0, 0, 0, 0, 0, 0, 1, 0);
        apply("dark", DARK, 0, 0, 0, 0, 0, 0, 0, 0);
        apply("quarter", DARK, 0, 0, 0, 0, 0, 0, 0.25, 0);
        apply("over20", 2, 9, 9, 20, 9, 9, 9, 9, 9);
        apply("over50", 2, 9, 9, 50, 9, 9, 9, 9, 9);

        for (int k = 0; k < 8; k++)
            in[k] = (k == 2 ? 10.0 : 9.0) * NA;
        repeat (3) @(negedge clk);
        #(PERIOD * 0.3) pd_n = 1'b0;
        power("powered_down");
        pd_n = 1'b1;
        #(PERIOD * 0.3) supply = 1.60;
        power("supply_low");
        supply = 2.00;
        power("supply_high");
        supply = wta8_params::VDD;
        power("restored");
        $finish;
    end

endmodule
