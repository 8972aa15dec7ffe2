`timescale 1ns / 1ps

module wta8_logic_tb;

    localparam time HALF_PERIOD = 5us;
    localparam time SETTLE = 100ns;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [7:0] comp = 8'bx;
    logic [2:0] code;
    logic       valid;

    logic [2:0] held_code = 3'd0;
    logic       held_valid = 1'b0;
    int         failures = 0;
    int         vectors = 0;
    int         unknown_after_reset = 0;

    wta8_logic dut (
        .clk  (clk),
        .rst_n(rst_n),
        .comp (comp),
        .code (code),
        .valid(valid)
    );

    always #HALF_PERIOD clk = ~clk;

    // reference model
    function automatic int high_count(input logic [7:0] pattern);
        high_count = 0;
        for (int i = 0; i < 8; i++)
            high_count += pattern[i];
    endfunction

    function automatic logic [2:0] high_index(input logic [7:0] pattern);
        high_index = 3'd0;
        for (int i = 7; i >= 0; i--)
            if (pattern[i])
                high_index = i[2:0];
    endfunction

    task automatic expect_outputs(input string step);
        if (code !== held_code || valid !== held_valid) begin
            failures++;
            $display("FAIL %s at %0t: comp %b gave code %b valid %b, expected %b %b",
                     step, $time, comp, code, valid, held_code, held_valid);
        end
    endtask

    task automatic count_unknown(input string step);
        for (int i = 0; i < 3; i++)
            if ($isunknown(code[i])) begin
                unknown_after_reset++;
                $display("FAIL %s at %0t: code[%0d] is %b", step, $time, i, code[i]);
            end
        if ($isunknown(valid)) begin
            unknown_after_reset++;
            $display("FAIL %s at %0t: valid is %b", step, $time, valid);
        end
    endtask

    task automatic sample(input string step);
        @(negedge clk);
        #SETTLE;
        held_valid = high_count(comp) == 1;
        if (held_valid)
            held_code = high_index(comp);
        expect_outputs(step);
    endtask

    // the latch outputs change just after the rising edge and hold until the next one
    task automatic strobe(input logic [7:0] pattern);
        @(posedge clk);
        #SETTLE;
        comp = pattern;
        #SETTLE;
        expect_outputs("hold before falling edge");
        sample("falling edge");
    endtask

    // reset with unknown inputs and a running clock
    task automatic reset_test();
        rst_n = 1'b0;
        #SETTLE;
        count_unknown("reset at power-up");
        repeat (2) @(negedge clk);
        #SETTLE;
        count_unknown("reset with clock and unknown comparators");
        expect_outputs("reset with clock and unknown comparators");

        @(posedge clk);
        #SETTLE;
        comp = 8'b0000_0000;
        rst_n = 1'b1;
        @(negedge clk);
        #SETTLE;
        count_unknown("first falling edge after reset");
        expect_outputs("first falling edge after reset");
    endtask

    // asynchronous assertion clears valid and code with no clock edge
    task automatic reset_mid_cycle();
        strobe(8'b0100_0000);
        @(posedge clk);
        #SETTLE;
        rst_n = 1'b0;
        #SETTLE;
        held_code = 3'd0;
        held_valid = 1'b0;
        count_unknown("asynchronous reset");
        expect_outputs("asynchronous reset");

        comp = 8'b0010_0000;
        @(negedge clk);
        #SETTLE;
        expect_outputs("reset held through falling edge");

        @(posedge clk);
        #SETTLE;
        rst_n = 1'b1;
        sample("first falling edge after release");
    endtask

    initial begin
        reset_test();

        // every pattern, each after a single-high pattern with another code to show the hold
        for (int pattern = 0; pattern < 256; pattern++) begin
            strobe(8'b1 << ((pattern * 5 + 3) % 8));
            strobe(pattern[7:0]);
            vectors++;
        end

        reset_mid_cycle();
        strobe(8'b0000_1000);

        $display("failures = %0d", failures);
        $display("vectors = %0d", vectors);
        $display("unknown_after_reset = %0d", unknown_after_reset);
        $finish;
    end

    initial begin
        #20ms;
        $display("FAIL watchdog at %0t", $time);
        $fatal(1, "watchdog");
    end

endmodule
