`timescale 1ps / 1fs

module counter_reset_tb;

    // 10 MHz tester clock and a ring_div of about 21 MHz, asynchronous to it
    localparam real CLK_HALF_PS = 50000.0;
    localparam real RING_HALF_PS = 23939.84;

    logic clk = 1'b0;
    initial begin
        #(7313.0);
        forever #(CLK_HALF_PS) clk = ~clk;
    end

    logic ring_run = 1'b0;
    logic ring_div;
    initial begin
        // unknown until the ring runs, with X to 1 and 1 to X steps, which are edges
        ring_div = 1'bx;
        forever begin
            #(RING_HALF_PS);
            if (ring_run)
                ring_div = ring_div === 1'b1 ? 1'b0 : 1'b1;
            else
                ring_div = ring_div === 1'b1 ? 1'bx : 1'b1;
        end
    end

    logic        rst_n, start;
    logic [3:0]  window;
    logic [19:0] count;
    logic        done, overflow;

    freq_counter dut (
        .clk(clk), .rst_n(rst_n), .start(start), .window(window), .ring_div(ring_div),
        .count(count), .done(done), .overflow(overflow)
    );

    // the monitor

    bit     watching = 1'b0;
    integer unknown_outputs = 0;

    // (Icarus 13 keeps a stale result of $isunknown on a concatenation written in its call,
    // so the outputs are gathered into a variable first)
    task automatic look(input string when);
        logic [21:0] outputs;
        outputs = {count, done, overflow};
        if (watching && $isunknown(outputs)) begin
            unknown_outputs++;
            if (unknown_outputs <= 10)
                $display("# unknown output at %.1f ns (%s): count %b, done %b, overflow %b",
                         $realtime / 1000.0, when, count, done, overflow);
        end
    endtask

    always @(posedge clk) look("rising clock");
    always @(negedge clk) look("falling clock");
    always @(count, done, overflow) #0 look("output change");

    task automatic cycles(input integer n);
        repeat (n) @(posedge clk);
    endtask

    // a measurement at window 0 (16 cycles): done must come within the window, its timeout
    // of 18 cycles and a margin
    task automatic measure(input string name, input bit expect_count);
        integer k;
        @(negedge clk);
        window = 4'd0;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        k = 0;
        while (done !== 1'b1 && k < 16 + 18 + 16) begin
            @(negedge clk);
            k++;
        end
        if (done !== 1'b1)
            $fatal(1, "counter_reset_tb: %s: done never came", name);
        $display("# %s: done after %0d cycles, count %0d, overflow %b", name, k, count, overflow);
        if (expect_count ? count == 0 : count != 0)
            $fatal(1, "counter_reset_tb: %s: count %0d where %s was expected", name, count,
                   expect_count ? "a ring count" : "0");
    endtask

    initial begin
        // power-up: everything unknown, then the reset is applied
        rst_n = 1'bx;
        start = 1'bx;
        window = 4'bx;
        #(20000.0);
        rst_n = 1'b0;
        #(1.0);
        watching = 1'b1;
        look("reset applied");

        // held in reset with start, window and ring_div unknown and ring_div stepping
        cycles(20);
        start = 1'b0;
        window = 4'd0;
        ring_run = 1'b1;
        cycles(10);

        // released between clock edges
        #(CLK_HALF_PS / 3.0);
        rst_n = 1'b1;
        cycles(10);
        measure("after release", 1'b1);
        cycles(5);

        // reset in the middle of a window, ring_div unknown while it is low
        @(negedge clk);
        window = 4'd3;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        cycles(40);
        #(CLK_HALF_PS / 5.0);
        rst_n = 1'b0;
        ring_run = 1'b0;
        start = 1'bx;
        cycles(10);
        start = 1'b0;
        ring_run = 1'b1;
        cycles(5);
        #(CLK_HALF_PS / 7.0);
        rst_n = 1'b1;
        cycles(10);
        measure("after a reset in a window", 1'b1);

        // a ring that stopped at 0 times out with a count of 0
        wait (ring_div === 1'b0);
        ring_run = 1'b0;
        force ring_div = 1'b0;
        cycles(5);
        measure("stopped ring", 1'b0);
        release ring_div;
        ring_run = 1'b1;
        cycles(10);
        measure("after the timeout", 1'b1);
        cycles(10);

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
