`timescale 1ps / 1fs

module counter_tb;

    // tester clock, asynchronous to the ring: its own phase and a period that no TEST_OUT
    // period divides
    real  clk_half_ps;
    logic clk;

    initial begin
        clk_half_ps = 50000.0;
        clk = 1'b0;
        #(13171.3);
        forever #(clk_half_ps) clk = ~clk;
    end

    // the model in test mode, TX_EN low; its TEST_OUT is the counter's ring_div

    logic [3:0] tune;
    logic       test_en;
    real        vdd;
    logic       test_out;

    initial begin
        tune = 4'd8;
        test_en = 1'b0;
        vdd = 1.8;
    end

    scuwa_model model (
        .trig(1'b0), .tune(tune), .width(2'b10), .tx_en(1'b0), .test_en(test_en), .vdd(vdd),
        .test_out(test_out), .v_antenna(), .busy()
    );

    logic        rst_n, start;
    logic [3:0]  window;
    logic [19:0] count;
    logic        done, overflow;

    freq_counter dut (
        .clk(clk), .rst_n(rst_n), .start(start), .window(window), .ring_div(test_out),
        .count(count), .done(done), .overflow(overflow)
    );

    // TEST_OUT rising edges, counted by the bench

    longint ring_edges = 0;
    always @(posedge test_out) ring_edges++;

    integer failures = 0;
    integer checks = 0;

    localparam logic [19:0] FULL = 20'hfffff;

    // TEST_OUT frequency from the model's own stage delay: the ring's half period is
    // (10 + KC) tau, and TEST_OUT toggles every 8 ring periods
    function real f_testout_hz(input logic [3:0] code);
        return 1.0e12 / (32.0 * (10.0 + model.KC) * model.tau_ps(code, vdd));
    endfunction

    function real f_clk_hz();
        return 1.0e12 / (2.0 * clk_half_ps);
    endfunction

    function integer window_cycles(input integer w);
        return 1 << (w + 4);
    endfunction

    function integer timeout_cycles(input integer w);
        return (1 << (w + 1)) + 16;
    endfunction

    task automatic verdict(input string name, input bit ok, input string text);
        checks++;
        if (!ok)
            failures++;
        $display("check %s: %s %s", name, text, ok ? "PASS" : "FAIL");
    endtask

    // one measurement: start for a clock cycle, then wait for done, at most the window, the
    // timeout and 16 cycles more. t_start is the clock edge that takes start; edges are the
    // TEST_OUT rising edges from it to the edge that closes the window, 2^(W+4) cycles later.
    bit          hung;
    logic [19:0] got;
    logic        got_overflow;
    integer      latency;
    longint      edges;
    real         t_start, t_end;

    task automatic measure(input integer w);
        integer n, limit, k;
        longint e0, e1;
        n = window_cycles(w);
        limit = n + timeout_cycles(w) + 16;
        hung = 1'b0;
        @(negedge clk);
        window = w[3:0];
        start = 1'b1;
        @(posedge clk);
        e0 = ring_edges;
        t_start = $realtime;
        @(negedge clk);
        start = 1'b0;
        if (done)
            verdict("done_falls", 1'b0, "done still high in the cycle after the start");
        k = 0;
        e1 = e0;
        while (!done && k < limit) begin
            @(posedge clk);
            k++;
            if (k == n) begin
                e1 = ring_edges;
                t_end = $realtime;
            end
            @(negedge clk);
        end
        hung = !done;
        latency = k;
        edges = e1 - e0;
        got = count;
        got_overflow = overflow;
    endtask

    // a good count at code and window W, with the ring running before the start
    task automatic good(input string name, input logic [3:0] code, input integer w, input bit trim_line = 1'b0);
        real predicted;
        integer n;
        string text;
        n = window_cycles(w);
        if (tune != code) begin
            tune = code;
            // the model takes the new code at its next toggle
            repeat (4) @(posedge clk);
        end
        measure(w);
        predicted = n * f_testout_hz(code) / f_clk_hz();
        text = $sformatf("code %0d, %.2f V, window %0d cycles at %.3g MHz: predicted %.2f, edges %0d, got %0d, overflow %0b, done after %0d cycles",
                         code, vdd, n, f_clk_hz() / 1e6, predicted, edges, got, got_overflow, latency);
        if (hung)
            verdict(name, 1'b0, {text, " (done never came)"});
        else if (predicted >= FULL)
            verdict(name, got == FULL && got_overflow && latency < n + timeout_cycles(w),
                    {text, $sformatf(" (expected %0d with overflow)", FULL)});
        else
            verdict(name, $itor(got) >= predicted - 2.0 && $itor(got) <= predicted + 2.0
                          && got + 1 >= edges && got <= edges + 1 && !got_overflow
                          && latency < n + timeout_cycles(w), text);
        if (trim_line && !hung)
            $display("trimcount code %0d count %0d window_cycles %0d f_clk_hz %.6e", code, got, n, f_clk_hz());
    endtask

    // a dead ring: done with count 0 and no overflow, 2^(W+1) + 16 cycles after the window
    task automatic dead(input string name, input integer w);
        integer n, t;
        n = window_cycles(w);
        t = timeout_cycles(w);
        measure(w);
        verdict(name, !hung && got == 0 && !got_overflow && edges == 0 && latency >= n + t && latency <= n + t + 2,
                {$sformatf("ring stopped, window %0d cycles: got %0d, overflow %0b, done after %0d cycles (expected count 0 after %0d to %0d)",
                           n, got, got_overflow, latency, n + t, n + t + 2), hung ? " (done never came)" : ""});
    endtask

    // the ring stopped at the start and started by TEST_EN at a fraction of the window: the
    // count is the rising edges after the start, within 2
    task automatic late(input string name, input integer w, input real fraction);
        integer n;
        real predicted, t_late;
        n = window_cycles(w);
        fork
            measure(w);
            begin
                repeat (2 + $rtoi(fraction * n)) @(posedge clk);
                #(clk_half_ps / 3.0);
                test_en = 1'b1;
                t_late = $realtime;
            end
        join
        // the first toggle comes half a TEST_OUT period after TEST_EN
        predicted = (t_end - t_late) * f_testout_hz(tune) / 1.0e12 - 0.5;
        verdict(name, !hung && got + 2 >= edges && got <= edges + 2 && edges > 0 && !got_overflow
                      && t_late > t_start && t_late < t_end,
                {$sformatf("ring started %.0f%% into a window of %0d cycles: edges after the start %0d (%.1f from the frequency), got %0d, overflow %0b, done after %0d cycles",
                           100.0 * (t_late - t_start) / (t_end - t_start), n, edges, predicted, got, got_overflow, latency),
                 hung ? " (done never came)" : ""});
    endtask

    // the ring stops inside the window: no report comes back, so the count reads 0 after the
    // timeout, as for a dead ring
    task automatic stops(input string name, input integer w, input real fraction);
        integer n, t;
        n = window_cycles(w);
        t = timeout_cycles(w);
        fork
            measure(w);
            begin
                repeat (2 + $rtoi(fraction * n)) @(posedge clk);
                #(clk_half_ps / 3.0);
                test_en = 1'b0;
            end
        join
        verdict(name, !hung && got == 0 && !got_overflow && edges > 0 && latency >= n + t && latency <= n + t + 2,
                {$sformatf("ring stopped %0.0f%% into a window of %0d cycles after %0d edges: got %0d, overflow %0b, done after %0d cycles (expected count 0 after %0d to %0d)",
                           100.0 * fraction, n, edges, got, got_overflow, latency, n + t, n + t + 2),
                 hung ? " (done never came)" : ""});
    endtask

    task automatic stop_ring();
        test_en = 1'b0;
        // the model's last toggle delay runs out silently
        repeat (2) @(posedge clk);
    endtask

    task automatic run_ring();
        test_en = 1'b1;
        // a couple of TEST_OUT periods, so that the ring domain follows the clock domain
        repeat (4) @(posedge clk);
    endtask

    initial begin
        rst_n = 1'b0;
        start = 1'b0;
        window = 4'd0;
        repeat (3) @(posedge clk);
        test_en = 1'b1;
        repeat (5) @(posedge clk);
        #(clk_half_ps / 2.0);
        rst_n = 1'b1;
        repeat (5) @(posedge clk);

        // counts at several codes and windows at 10 MHz; codes 6 to 10 also make the count file
        good("count_c8_w0", 4'd8, 0);
        good("count_c8_w3", 4'd8, 3);
        good("count_c0_w2", 4'd0, 2);
        good("count_c15_w5", 4'd15, 5);
        for (int code = 6; code <= 10; code++)
            good($sformatf("count_c%0d_w6", code), code[3:0], 6, 1'b1);
        good("count_c8_w10", 4'd8, 10);

        // a stopped ring times out, and the next measurements run without a reset
        stop_ring();
        dead("stopped_w2", 2);
        run_ring();
        good("after_timeout_c8_w4", 4'd8, 4);
        good("after_count_c8_w4", 4'd8, 4);

        // a ring that starts late, after a timeout and after a good count
        stop_ring();
        dead("stopped_w3", 3);
        late("late_after_timeout_w6", 6, 0.4);
        stop_ring();
        late("late_after_count_w5", 5, 0.25);
        good("after_late_c8_w4", 4'd8, 4);

        // a ring that stops inside the window reads as dead, and the next count is whole
        stops("stops_in_window_w4", 4, 0.5);
        run_ring();
        good("after_stop_in_window_c8_w4", 4'd8, 4);

        // a slow tester clock, 1 MHz, where one clock cycle is 20 to 30 counts
        @(negedge clk);
        clk_half_ps = 500000.0;
        repeat (2) @(posedge clk);
        good("slow_clock_c0_w0", 4'd0, 0);
        good("slow_clock_c8_w1", 4'd8, 1);
        stop_ring();
        dead("slow_clock_stopped_w0", 0);
        run_ring();
        good("slow_clock_after_timeout_c12_w0", 4'd12, 0);

        // overflow: 2^15 cycles of 1 MHz at code 0 and 1.9 V is about 1.12 million counts
        vdd = 1.9;
        repeat (2) @(posedge clk);
        good("overflow_c0_1v9_w11", 4'd0, 11);
        vdd = 1.8;
        repeat (2) @(posedge clk);
        good("after_overflow_c8_w1", 4'd8, 1);
        @(negedge clk);
        clk_half_ps = 50000.0;
        repeat (2) @(posedge clk);
        good("fast_clock_again_c8_w4", 4'd8, 4);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
