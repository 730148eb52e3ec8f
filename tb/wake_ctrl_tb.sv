`timescale 1ns / 1ps

module wake_ctrl_tb;

    localparam real PERIOD = 31.25;  // 32 MHz
    localparam int HOLD_CYCLES = 16;
    localparam int TIMEOUT_CYCLES = 96;
    localparam int LATE_CYCLES = 80;  // 2.5 us

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic wake = 1'b0;
    logic ready_a;
    logic pd;
    logic ready;
    logic fail;

    wake_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .wake(wake),
        .ready_a(ready_a),
        .pd(pd),
        .ready(ready),
        .fail(fail)
    );

    always #(PERIOD / 2) clk = ~clk;

    // READY MODEL
    // READY rises a set delay after pd falls and drops as soon as pd rises.
    // The delays end off the clock grid, so no edge of READY meets a clock edge.
    real  ready_delay = 1000.3;  // ns
    bit   ready_never = 1'b0;
    logic ready_model = 1'b0;
    logic glitch = 1'b0;
    bit   ready_risen = 1'b0;    // model READY has risen since pd fell

    assign ready_a = ready_model | glitch;

    always @(negedge pd) begin : ready_timer
        #(ready_delay);
        if (!ready_never) begin
            ready_model = 1'b1;
            ready_risen = 1'b1;
        end
    end

    always @(posedge pd) begin
        disable ready_timer;
        ready_model = 1'b0;
        ready_risen = 1'b0;
    end

    real  glitch_offset;
    real  glitch_width;
    event glitch_request;
    int   sleep_glitches = 0;

    always @(glitch_request) begin
        #(glitch_offset);
        glitch = 1'b1;
        if (pd === 1'b1)
            sleep_glitches = sleep_glitches + 1;
        #(glitch_width);
        glitch = 1'b0;
    end

    task automatic pulse(input real offset, input real width);
        glitch_offset = offset;
        glitch_width = width;
        -> glitch_request;
    endtask

    // SCOREBOARD
    // Runs at every rising edge on the values of the cycle that ends there.
    int failures = 0;
    bit expect_pd;
    bit expect_fail;
    bit expect_ready;
    bit next_pd;
    bit pd_last;
    bit pd_before;
    bit sample_last;
    bit sample_before;
    bit seen;           // ready seen since pd fell
    int high_run;
    int low_run;

    int ready_rises = 0;
    int fail_rises = 0;
    int fail_clears = 0;
    int late_ready = 0;
    int release_glitches = 0;
    int short_sleeps = 0;
    int wake_resets = 0;
    bit ready_previous = 1'b0;
    bit fail_previous = 1'b0;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures = failures + 1;
            if (failures <= 20)
                $display("%0.3f ns: %s (pd %b ready %b fail %b)", $realtime, what, pd, ready, fail);
        end
    endtask

    always @(posedge clk) begin
        if (rst_n !== 1'b1) begin
            check(pd === 1'b1 && ready === 1'b0 && fail === 1'b0, "outputs not cleared in reset");
            expect_pd = 1'b1;
            expect_fail = 1'b0;
            high_run = 0;
            low_run = 0;
            seen = 1'b0;
            pd_last = 1'b1;
            pd_before = 1'b1;
            sample_last = 1'b0;
            sample_before = 1'b0;
            ready_previous = 1'b0;
            fail_previous = 1'b0;
        end else begin
            expect_ready = !expect_pd && !pd_last && !pd_before && sample_before;
            check(pd === expect_pd, "pd");
            check(ready === expect_ready, "ready");
            check(!(ready === 1'b1 && !ready_risen), "ready ahead of the macro's READY");
            check(fail === expect_fail, "fail");

            if (expect_ready && !ready_previous) begin
                ready_rises = ready_rises + 1;
                if (low_run + 1 > LATE_CYCLES)
                    late_ready = late_ready + 1;
            end
            if (expect_fail && !fail_previous)
                fail_rises = fail_rises + 1;
            if (!expect_fail && fail_previous)
                fail_clears = fail_clears + 1;
            ready_previous = expect_ready;
            fail_previous = expect_fail;

            if (expect_pd) begin
                high_run = high_run + 1;
                low_run = 0;
                seen = 1'b0;
            end else begin
                low_run = low_run + 1;
                high_run = 0;
                if (expect_ready)
                    seen = 1'b1;
            end

            next_pd = !wake || (expect_pd && high_run < HOLD_CYCLES);
            if (expect_pd && !next_pd)
                expect_fail = 1'b0;
            else if (!expect_pd && low_run >= TIMEOUT_CYCLES && !seen)
                expect_fail = 1'b1;

            pd_before = pd_last;
            pd_last = expect_pd;
            sample_before = sample_last;
            sample_last = ready_a;
            expect_pd = next_pd;
        end
    end

    // STIMULUS
    // Every step starts just after a rising edge, and wake changes there.
    task automatic run(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic sleep(input int length);
        wake <= 1'b0;
        run(length);
        wake <= 1'b1;
        if (length < HOLD_CYCLES)
            short_sleeps = short_sleeps + 1;
    endtask

    // Reset is asserted and released away from the clock edges.
    task automatic reset_pulse(input int length);
        @(negedge clk);
        #3;
        rst_n = 1'b0;
        #1;
        check(pd === 1'b1 && ready === 1'b0 && fail === 1'b0, "outputs not cleared at once by reset");
        run(length);
        @(negedge clk);
        rst_n = 1'b1;
        @(posedge clk);
        if (wake)
            wake_resets = wake_resets + 1;
    endtask

    // A READY glitch that covers the edge where pd rises (rise = 1) or falls.
    // wake changes at the edge before that one.
    task automatic glitch_at_edge(input bit rise);
        wake <= !rise;
        @(negedge clk);
        #8;
        glitch = 1'b1;
        @(posedge clk);
        #8;
        glitch = 1'b0;
        release_glitches = release_glitches + 1;
    endtask

    int seed = 20261;

    function automatic int below(input int limit);
        below = $unsigned($random(seed)) % limit;
    endfunction

    task automatic random_steps(input int count);
        int length;
        repeat (count) begin
            ready_never = below(10) == 0;
            ready_delay = 1000.3 + below(500);
            if (below(2) == 0)
                length = 1 + below(3);
            else
                length = 1 + below(40);
            if (below(2) == 0)
                pulse(35.0 + below(25), 1.0 + below(55));
            sleep(length);
            if (below(16) == 0)
                reset_pulse(1 + below(3));
            run(1 + below(200));
        end
        ready_never = 1'b0;
        ready_delay = 1000.3;
    endtask

    task automatic finish_bench;
        check(ready_rises > 0 && fail_rises > 0 && fail_clears > 0 && late_ready > 0,
              "ready or fail never moved");
        check(sleep_glitches > 0 && release_glitches > 0 && short_sleeps > 0 && wake_resets > 0,
              "a case was never reached");
        $display("failures = %0d", failures);
        $finish;
    endtask

    initial begin
        #20ms;
        check(1'b0, "watchdog");
        finish_bench;
    end

    initial begin
        // FIRST WAKE-UP, WAKE HELD LONG
        #1;
        rst_n = 1'b0;
        run(3);
        @(negedge clk);
        rst_n = 1'b1;
        run(20);
        wake <= 1'b1;
        run(400);

        // ONE- AND TWO-CYCLE DROPS
        sleep(1);
        run(100);
        sleep(2);
        run(100);
        ready_delay = 1499.9;
        sleep(1);
        run(10);
        sleep(1);
        run(20);
        sleep(2);
        run(1);
        sleep(1);
        run(120);
        ready_delay = 1234.7;
        sleep(2);
        run(HOLD_CYCLES);
        sleep(1);
        run(100);

        // READY NEAR THE TIMEOUT
        ready_delay = 2900.3;
        sleep(1);
        run(120);
        ready_delay = 2950.3;
        sleep(1);
        run(120);

        // READY NEVER COMES
        ready_delay = 1000.3;
        ready_never = 1'b1;
        sleep(1);
        run(150);
        sleep(1);
        run(150);
        sleep(40);
        ready_never = 1'b0;
        run(150);

        // GLITCHES WHILE PD IS HIGH
        wake <= 1'b0;
        pulse(40.0, 5.0);
        run(5);
        pulse(3.0, 45.0);
        run(5);
        pulse(20.0, 80.0);
        run(20);
        glitch_at_edge(1'b0);
        run(100);
        glitch_at_edge(1'b1);
        run(30);
        glitch_at_edge(1'b0);
        run(100);

        // RESET IN MID-WAKE
        reset_pulse(2);
        run(HOLD_CYCLES + 10);
        reset_pulse(1);
        run(100);
        ready_never = 1'b1;
        sleep(1);
        run(120);
        reset_pulse(3);
        ready_never = 1'b0;
        run(100);
        sleep(2);
        run(5);
        reset_pulse(1);
        run(100);

        // RANDOM STEPS
        random_steps(300);
        run(200);

        finish_bench;
    end

endmodule
