`timescale 1ns/1ps

module cal_fsm_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       clock_on = 1'b0;
    logic       en = 1'b0;
    logic       cmp = 1'b0;
    logic [2:0] code;
    logic       trk_rst, hold_en, cmp_clk, done;

    integer unknown_bits = 0;
    integer samples = 0;
    logic   checking = 1'b0;

    cal_fsm dut (
        .clk(clk), .rst_n(rst_n), .en(en), .cmp(cmp),
        .code(code), .trk_rst(trk_rst), .hold_en(hold_en),
        .cmp_clk(cmp_clk), .done(done)
    );

    // the clock starts only after the power-up reset has been released
    always begin
        wait (clock_on);
        #5 clk = ~clk;
    end

    function automatic integer count_unknown(input logic [6:0] bits);
        integer n = 0;
        for (int i = 0; i < 7; i++)
            if ($isunknown(bits[i])) n++;
        return n;
    endfunction

    // sample every 5 ns, 2 ns away from the clock's edges, also while it is stopped
    initial #3 forever begin
        if (checking) begin
            unknown_bits += count_unknown({code, trk_rst, hold_en, cmp_clk, done});
            samples++;
        end
        #5;
    end

    // comparator answer: high in windows 1 to 3, low after
    always @(posedge cmp_clk)
        cmp <= #2 (code >= 3'd1 && code <= 3'd3);

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // power-up: rst_n low from time zero, released before the clock's first edge
        #1 checking = 1'b1;
        #19 rst_n = 1'b1;
        $display("power-up reset released at %0t, clock stopped", $time);
        #10 clock_on = 1'b1;

        repeat (5) @(posedge clk);
        #3 en = 1'b1;
        $display("enable at %0t", $time);
        wait (done === 1'b1);
        $display("done at %0t, code %0d", $time, code);

        repeat (10) @(posedge clk);
        #3 en = 1'b0;
        repeat (5) @(posedge clk);

        // a second reset in the middle of a run
        #3 en = 1'b1;
        repeat (12) @(posedge clk);
        #3 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        repeat (50) @(posedge clk);

        $display("unknown_bits %0d samples %0d", unknown_bits, samples);
        $display("reset test complete");
        $finish;
    end

    // bound the run by clock count
    initial begin
        repeat (400) @(posedge clk);
        $display("timeout");
        $finish;
    end

endmodule
