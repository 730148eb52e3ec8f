// Power-down sequencing and READY watch of wakebiquad, with fail held until pd falls at the next wake-up.
module wake_ctrl (
    input  logic clk,      // 32 MHz
    input  logic rst_n,
    input  logic wake,
    input  logic ready_a,  // macro READY, asynchronous
    output logic pd,
    output logic ready,
    output logic fail
);

    localparam logic [3:0] HOLD_LAST = 4'd15;     // pd high for 16 cycles, 0.5 us
    localparam logic [6:0] TIMEOUT_LAST = 7'd95;  // fail after 96 cycles, 3 us

    logic [3:0] hold_count;
    logic       release_pd;
    logic       sync_first;
    logic       sync_second;
    logic [6:0] wait_count;
    logic       waiting;

    // POWER-DOWN
    assign release_pd = pd && wake && hold_count == HOLD_LAST;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd <= 1'b1;
            hold_count <= '0;
        end else if (pd) begin
            if (release_pd)
                pd <= 1'b0;
            else if (hold_count != HOLD_LAST)
                hold_count <= hold_count + 1'b1;
        end else begin
            hold_count <= '0;
            if (!wake)
                pd <= 1'b1;
        end
    end

    // READY SYNCHRONISER
    // Both flops are cleared while pd is high. A stale 1 left in either one
    // would show ready straight after a short sleep and hide a missing READY.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_first <= 1'b0;
            sync_second <= 1'b0;
        end else begin
            sync_first <= ready_a && !pd;
            sync_second <= sync_first && !pd;
        end
    end

    assign ready = sync_second && !pd;

    // WAKE-UP TIMEOUT
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wait_count <= '0;
            waiting <= 1'b0;
            fail <= 1'b0;
        end else if (pd) begin
            wait_count <= '0;
            waiting <= 1'b1;
            if (release_pd)
                fail <= 1'b0;
        end else if (waiting) begin
            if (ready) begin
                waiting <= 1'b0;
            end else if (wait_count == TIMEOUT_LAST) begin
                waiting <= 1'b0;
                fail <= 1'b1;
            end else begin
                wait_count <= wait_count + 1'b1;
            end
        end
    end

endmodule
