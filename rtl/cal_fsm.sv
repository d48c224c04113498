`timescale 1ns/1ps

module cal_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,
    output logic [2:0] code,
    output logic       trk_rst,
    output logic       hold_en,
    output logic       cmp_clk,
    output logic       done
);

    // code 3 is the middle of the bank, so an uncalibrated amplifier
    // sits near its nominal tuning while reset or before the first enable
    localparam logic [2:0] RESET_CODE = 3'd3;

    // The cascode gate charges from the drive through its rectifier, and the output
    // still grows for about 150 ns after the drive starts. The codes are compared only
    // after this wait, because a growing output favours the later sample.
    localparam logic [3:0] WAIT_LAST = 4'd15;

    logic       en_meta, en_sync, en_last;
    logic       running;
    logic       waiting;
    logic [3:0] wait_count;
    logic [4:0] step;
    logic [2:0] best;
    logic [2:0] latched;
    logic       window_open;
    logic       trk_arm;
    logic       strobe_window;
    logic       strobe_arm;

    wire [2:0] index = step[4:2];
    wire [1:0] phase = step[1:0];

    // Active-high copy of the reset. always_comb runs once at time zero, so a rst_n that is
    // low from power-up resets the flops without a clock edge, as the level-sensitive reset
    // of a flop does in silicon.
    logic reset;
    always_comb reset = !rst_n;

    // rising-edge state
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            en_meta     <= 1'b0;
            en_sync     <= 1'b0;
            en_last     <= 1'b0;
            running     <= 1'b0;
            waiting     <= 1'b0;
            wait_count  <= 4'd0;
            done        <= 1'b0;
            step        <= 5'd0;
            best        <= RESET_CODE;
            latched     <= RESET_CODE;
            code        <= RESET_CODE;
            hold_en     <= 1'b0;
            window_open <= 1'b0;
            strobe_window <= 1'b0;
        end else begin
            en_meta     <= en;
            en_sync     <= en_meta;
            en_last     <= en_sync;
            hold_en     <= 1'b0;
            window_open <= 1'b0;
            strobe_window <= running && en_last && phase == 2'd1;

            if (!en_sync) begin
                running <= 1'b0;
                waiting <= 1'b0;
                done    <= 1'b0;

                // an interrupted calibration gives the bank back its last calibrated code
                if (running || waiting)
                    code <= latched;
            end else if (!en_last) begin
                waiting    <= 1'b1;
                running    <= 1'b0;
                wait_count <= 4'd0;
                done       <= 1'b0;
                code       <= 3'd0;
            end else if (waiting) begin
                wait_count <= wait_count + 4'd1;

                // Hold copies code 0's envelope in the last clock of the wait, so the first
                // strobe never sees an empty hold. A difference of a few hundred mV there
                // drove the comparator's losing drain over the supply.
                if (wait_count == WAIT_LAST - 4'd1)
                    hold_en <= 1'b1;

                if (wait_count == WAIT_LAST) begin
                    waiting     <= 1'b0;
                    running     <= 1'b1;
                    step        <= 5'd0;
                    window_open <= 1'b1;
                end
            end else if (running) begin
                step <= step + 5'd1;

                // the comparator was strobed half a clock ago and is still latched
                if (phase == 2'd2 && (index == 3'd0 || cmp)) begin
                    best    <= index;
                    hold_en <= 1'b1;
                end

                if (phase == 2'd3) begin
                    if (index == 3'd7) begin
                        running <= 1'b0;
                        done    <= 1'b1;
                        code    <= best;
                        latched <= best;
                    end else begin
                        code        <= index + 3'd1;
                        window_open <= 1'b1;
                    end
                end
            end
        end
    end

    // falling-edge halves of the strobes
    always_ff @(negedge clk or posedge reset) begin
        if (reset) begin
            trk_arm    <= 1'b0;
            strobe_arm <= 1'b0;
        end else begin
            trk_arm    <= window_open;
            strobe_arm <= strobe_window;
        end
    end

    // trk follows the detector from mid clock 0, after hold has opened, to mid
    // clock 1, so it is a bare capacitor like hold when the comparator strobes
    assign trk_rst = trk_arm;

    // The strobe is high for the first half of clock 2, so the comparator decides
    // once and its set-reset latch holds the result for the edge that starts
    // clock 3. Its reset kickback then settles for half a clock before hold_en
    // closes, and never lands on a hold copy. No clock gate is used: a gate
    // enabled in clock 2 would also fire on the edge that reads the result.
    assign cmp_clk = strobe_window & ~strobe_arm;

endmodule
