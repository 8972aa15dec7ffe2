`timescale 1ns / 1ps

module yield_tb;

    localparam real NA = 1e-9;
    localparam real PERIOD = 10000.0;
    localparam int DRAWS = 93;
    localparam int DARK = 8;

    real in [0:7];
    real u [0:8];
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic pd_n = 1'b1;
    logic [5951:0] mismatch = '0;
    logic [2:0] code;
    logic valid;
    real dhi, dlo, thr;

    wta8_model dut (
        .in0(in[0]), .in1(in[1]), .in2(in[2]), .in3(in[3]), .in4(in[4]), .in5(in[5]), .in6(in[6]), .in7(in[7]),
        .clk(clk), .rst_n(rst_n), .pd_n(pd_n), .mismatch(mismatch), .code(code), .valid(valid),
        .u0(u[0]), .u1(u[1]), .u2(u[2]), .u3(u[3]), .u4(u[4]), .u5(u[5]), .u6(u[6]), .u7(u[7]), .udark(u[DARK]),
        .dhi(dhi), .dlo(dlo), .thr(thr), .vdd(wta8_params::VDD), .vss(0.0)
    );

    always #(PERIOD / 2) clk = ~clk;

    task automatic settle();
        repeat (3) @(negedge clk);
        #1;
    endtask

    function automatic real highest_loser(input int winner);
        highest_loser = 0.0;
        for (int k = 0; k <= DARK; k++)
            if (k != winner && u[k] > highest_loser)
                highest_loser = u[k];
    endfunction

    // one list: the lit current on one place, the rest at the background current; udark counts as a loser
    task automatic run_list(input int die, input string family, input int place, input real lit, input real rest);
        for (int k = 0; k < 8; k++)
            in[k] = (k == place ? lit : rest) * NA;
        settle();
        $display("yield %0d %s %0d %.3f %.3f %0d %0b", die, family, place, 1000.0 * (u[place] - thr),
                 1000.0 * (thr - highest_loser(place)), code, valid);
    endtask

    // every input dark: udark alone holds valid low, whatever the pixels' u nodes, so both margins are udark
    // above thr
    task automatic run_dark(input int die);
        for (int k = 0; k < 8; k++)
            in[k] = 0.0;
        settle();
        $display("dark %0d %.3f %.3f %0d %0b", die, 1000.0 * (u[DARK] - thr), 1000.0 * (u[DARK] - thr), code, valid);
    endtask

    // the near-loser bench's list: the winner on input 2, input 3 raised to the given current
    task automatic run_near(input int die, input real loser);
        for (int k = 0; k < 8; k++)
            in[k] = 9.0 * NA;
        in[2] = 10.0 * NA;
        in[3] = loser * NA;
        settle();
        $display("near %0d %0d %.3f", die, $rtoi(1000.0 * loser + 0.5), 1000.0 * (thr - u[3]));
    endtask

    initial begin
        string path;
        int file, die, dies, status;
        real value;
        logic [5951:0] drawn;

        if (!$value$plusargs("draws=%s", path)) begin
            $display("yield error no +draws file");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("yield error cannot open %s", path);
            $finish;
        end

        #(PERIOD * 1.25) rst_n = 1'b1;
        dies = 0;
        while ($fscanf(file, "%d", die) == 1) begin
            drawn = '0;
            for (int k = 0; k < DRAWS; k++) begin
                status = $fscanf(file, "%f", value);
                if (status != 1) begin
                    $display("yield error die %0d has %0d draws, expected %0d", die, k, DRAWS);
                    $finish;
                end
                drawn[64 * k +: 64] = $realtobits(value);
            end
            mismatch = drawn;

            for (int place = 0; place < 8; place++)
                run_list(die, "upper", place, 10.0, 9.0);
            for (int place = 0; place < 8; place++)
                run_list(die, "dim", place, 1.0, 0.0);
            run_dark(die);
            run_near(die, 9.9);
            run_near(die, 9.8);
            dies++;
        end
        $fclose(file);
        $display("yield dies %0d", dies);
        $finish;
    end

endmodule
