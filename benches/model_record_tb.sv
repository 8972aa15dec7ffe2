`timescale 1ns / 1ps

module model_record_tb;

    localparam real NA = 1e-9;
    localparam real FULL_SCALE = 10.0;
    localparam real STEP = 1.0;
    localparam real PERIOD = 10000.0;

    real in [0:7];
    real nominal [0:7];
    real u [0:8];
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic pd_n = 1'b1;
    logic [2:0] code;
    logic valid;
    real dhi, dlo, thr;

    int lists = 10000;
    int seed = 1;
    real sigma = 0.0;
    int wrong = 0;
    int invalid = 0;
    real winner_margin = 1.0e9;
    real loser_margin = 1.0e9;

    wta8_model dut (
        .in0(in[0]), .in1(in[1]), .in2(in[2]), .in3(in[3]), .in4(in[4]), .in5(in[5]), .in6(in[6]), .in7(in[7]),
        .clk(clk), .rst_n(rst_n), .pd_n(pd_n), .mismatch('0), .code(code), .valid(valid),
        .u0(u[0]), .u1(u[1]), .u2(u[2]), .u3(u[3]), .u4(u[4]), .u5(u[5]), .u6(u[6]), .u7(u[7]), .udark(u[8]),
        .dhi(dhi), .dlo(dlo), .thr(thr), .vdd(wta8_params::VDD), .vss(0.0)
    );

    always #(PERIOD / 2) clk = ~clk;

    function automatic real uniform();
        return ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    endfunction

    // box-muller
    function automatic real gaussian();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
    endfunction

    // a list of the family: eight currents in 0 to 10 nA, the two largest at least one step apart
    task automatic draw(output int winner);
        real first, second;
        do begin
            winner = 0;
            for (int k = 0; k < 8; k++) begin
                nominal[k] = FULL_SCALE * uniform();
                if (nominal[k] > nominal[winner])
                    winner = k;
            end
            first = nominal[winner];
            second = 0.0;
            for (int k = 0; k < 8; k++)
                if (k != winner && nominal[k] > second)
                    second = nominal[k];
        end while (first - second < STEP);
    endtask

    initial begin
        int winner, first_seed;
        real highest_loser;
        void'($value$plusargs("lists=%d", lists));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("sigma=%f", sigma));
        first_seed = seed;

        #(PERIOD * 1.25) rst_n = 1'b1;
        for (int n = 0; n < lists; n++) begin
            draw(winner);

            // input offsets, sigma a fraction of full scale
            for (int k = 0; k < 8; k++) begin
                in[k] = (nominal[k] + sigma * FULL_SCALE * gaussian()) * NA;
                if (in[k] < 0.0)
                    in[k] = 0.0;
            end

            @(negedge clk);
            @(negedge clk);
            // udark is one of the losers
            highest_loser = 0.0;
            for (int k = 0; k < 9; k++)
                if (k != winner && u[k] > highest_loser)
                    highest_loser = u[k];
            if (u[winner] - thr < winner_margin) winner_margin = u[winner] - thr;
            if (thr - highest_loser < loser_margin) loser_margin = thr - highest_loser;
            if (!valid)
                invalid++;
            else if (code != winner[2:0])
                wrong++;
        end

        $display("record lists %0d seed %0d sigma %.6f wrong %0d invalid %0d winner_margin_mv %.3f loser_margin_mv %.3f",
                 lists, first_seed, sigma, wrong, invalid, 1000.0 * winner_margin, 1000.0 * loser_margin);
        $finish;
    end

endmodule
