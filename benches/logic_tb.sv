`timescale 1ns / 1ps

module wta8_logic_tb;

    localparam time HALF_PERIOD = 5us;
    localparam time SETTLE = 100ns;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       pd_n;
    logic [7:0] comp = 8'bx;
    logic       dark = 1'bx;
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
        .pd_n (pd_n),
        .comp (comp),
        .dark (dark),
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

    function automatic logic cleared();
        return rst_n !== 1'b1 || pd_n !== 1'b1;
    endfunction

    task automatic expect_outputs(input string step);
        if (code !== held_code || valid !== held_valid) begin
            failures++;
            $display("FAIL %s at %0t: comp %b dark %b rst_n %b pd_n %b gave code %b valid %b, expected %b %b",
                     step, $time, comp, dark, rst_n, pd_n, code, valid, held_code, held_valid);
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

    // what the reference expects once the clear is asserted
    task automatic expect_clear(input string step);
        held_code = 3'd0;
        held_valid = 1'b0;
        count_unknown(step);
        expect_outputs(step);
    endtask

    task automatic sample(input string step);
        @(negedge clk);
        #SETTLE;
        if (cleared()) begin
            held_code = 3'd0;
            held_valid = 1'b0;
        end else begin
            held_valid = high_count(comp) == 1 && dark === 1'b0;
            if (held_valid)
                held_code = high_index(comp);
        end
        expect_outputs(step);
    endtask

    // the latch outputs change just after the rising edge and hold until the next one
    task automatic strobe(input logic [7:0] pattern, input logic dark_flag);
        @(posedge clk);
        #SETTLE;
        comp = pattern;
        dark = dark_flag;
        #SETTLE;
        expect_outputs("hold before falling edge");
        sample("falling edge");
    endtask

    // reset with unknown inputs, power-down unknown and a running clock
    task automatic reset_test();
        rst_n = 1'b0;
        pd_n = 1'bx;
        #SETTLE;
        count_unknown("reset at power-up");
        repeat (2) @(negedge clk);
        #SETTLE;
        count_unknown("reset with clock and unknown inputs");
        expect_outputs("reset with clock and unknown inputs");

        @(posedge clk);
        #SETTLE;
        comp = 8'b0000_0000;
        dark = 1'b0;
        pd_n = 1'b1;
        rst_n = 1'b1;
        @(negedge clk);
        #SETTLE;
        count_unknown("first falling edge after reset");
        expect_outputs("first falling edge after reset");
    endtask

    // power-down alone clears the outputs at power-up, with rst_n still unknown
    task automatic power_down_at_power_up();
        // outputs back to unknown, as at power-up
        force dut.code = 3'bx;
        force dut.valid = 1'bx;
        release dut.code;
        release dut.valid;
        rst_n = 1'bx;
        pd_n = 1'b1;
        #SETTLE;
        pd_n = 1'b0;
        #SETTLE;
        expect_clear("power-down at power-up");
        comp = 8'bx;
        dark = 1'bx;
        repeat (2) @(negedge clk);
        #SETTLE;
        expect_clear("power-down with clock and unknown inputs");

        @(posedge clk);
        #SETTLE;
        comp = 8'b0000_0000;
        dark = 1'b0;
        rst_n = 1'b1;
        pd_n = 1'b1;
        sample("first falling edge after power-down at power-up");
    endtask

    // asynchronous assertion clears valid and code with no clock edge, in either half of the period
    task automatic clear_mid_cycle(input string name, input bit use_reset, input bit use_power_down,
                                   input bit clock_high);
        strobe(8'b0100_0000, 1'b0);
        if (clock_high)
            @(posedge clk);
        else
            @(negedge clk);
        #SETTLE;
        if (use_reset)
            rst_n = 1'b0;
        if (use_power_down)
            pd_n = 1'b0;
        #SETTLE;
        expect_clear({name, " asserted"});

        comp = 8'b0010_0000;
        dark = 1'b0;
        @(negedge clk);
        #SETTLE;
        expect_clear({name, " held through falling edge"});

        @(posedge clk);
        #SETTLE;
        rst_n = 1'b1;
        pd_n = 1'b1;
        sample({name, " first falling edge after release"});
    endtask

    // rst_n and pd_n together, each released while the other still holds the clear
    task automatic reset_and_power_down(input bit reset_first);
        strobe(8'b0000_0100, 1'b0);
        @(posedge clk);
        #SETTLE;
        rst_n = 1'b0;
        pd_n = 1'b0;
        #SETTLE;
        expect_clear("reset and power-down asserted together");

        comp = 8'b0000_1000;
        @(posedge clk);
        #SETTLE;
        if (reset_first)
            rst_n = 1'b1;
        else
            pd_n = 1'b1;
        @(negedge clk);
        #SETTLE;
        expect_clear(reset_first ? "reset released, power-down held" : "power-down released, reset held");

        @(posedge clk);
        #SETTLE;
        rst_n = 1'b1;
        pd_n = 1'b1;
        sample("first falling edge after both released");
    endtask

    initial begin
        reset_test();

        // every pattern with dark low and high, each after a single-high pattern with another code to show the hold
        for (int flag = 0; flag < 2; flag++)
            for (int pattern = 0; pattern < 256; pattern++) begin
                strobe(8'b1 << ((pattern * 5 + 3) % 8), 1'b0);
                strobe(pattern[7:0], flag[0]);
                vectors++;
            end

        clear_mid_cycle("reset, clock high", 1, 0, 1);
        clear_mid_cycle("power-down, clock high", 0, 1, 1);
        clear_mid_cycle("power-down, clock low", 0, 1, 0);
        clear_mid_cycle("reset and power-down, clock low", 1, 1, 0);
        reset_and_power_down(1);
        reset_and_power_down(0);
        strobe(8'b0000_1000, 1'b0);
        strobe(8'b0000_1000, 1'b1);

        power_down_at_power_up();
        strobe(8'b1000_0000, 1'b0);

        $display("failures = %0d", failures);
        $display("vectors = %0d", vectors);
        $display("unknown_after_reset = %0d", unknown_after_reset);
        $finish;
    end

    initial begin
        #40ms;
        $display("FAIL watchdog at %0t", $time);
        $fatal(1, "watchdog");
    end

endmodule
