`timescale 1ns / 1ps

module wake_ctrl_reset_tb;

    localparam real PERIOD = 31.25;  // 32 MHz

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic wake = 1'bx;
    logic ready_a = 1'bx;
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

    int unknown_outputs = 0;
    int samples = 0;
    int seed = 4711;

    function automatic bit known(input logic value);
        known = value === 1'b0 || value === 1'b1;
    endfunction

    task automatic sample;
        samples = samples + 1;
        unknown_outputs = unknown_outputs + !known(pd) + !known(ready) + !known(fail);
    endtask

    // Sampled 1 ns after each rising edge, once the registers have moved
    task automatic sample_cycles(input int count);
        repeat (count) begin
            @(posedge clk);
            #1;
            sample;
        end
    endtask

    // wake is mostly high, so pd falls and the counter and synchroniser work
    task automatic random_inputs(input int count);
        repeat (count) begin
            @(negedge clk);
            wake = ($unsigned($random(seed)) % 8) != 0;
            ready_a = $random(seed);
            sample_cycles(1);
        end
    endtask

    initial begin
        // RESET WITH UNKNOWN INPUTS
        repeat (3) @(posedge clk);
        @(negedge clk);
        #5;
        rst_n = 1'b0;
        #1;
        sample;
        sample_cycles(4);
        @(negedge clk);
        rst_n = 1'b1;
        #1;
        sample;
        sample_cycles(8);

        // RANDOM INPUTS
        random_inputs(400);

        // RESET DURING RANDOM INPUTS
        @(negedge clk);
        #7;
        rst_n = 1'b0;
        #1;
        sample;
        random_inputs(4);
        @(negedge clk);
        rst_n = 1'b1;
        #1;
        sample;
        random_inputs(400);

        // RESET WITH THE CLOCK STOPPED
        wake = 1'bx;
        ready_a = 1'bx;
        force clk = 1'b0;
        #100;
        rst_n = 1'b0;
        #1;
        sample;
        #100;
        rst_n = 1'b1;
        release clk;
        sample_cycles(8);

        if (samples < 800)
            unknown_outputs = unknown_outputs + 1;
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
