`timescale 1ns/1ps

module cal_fsm_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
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

    always #5 clk = ~clk;

    function automatic integer count_unknown(input logic [6:0] bits);
        integer n = 0;
        for (int i = 0; i < 7; i++)
            if ($isunknown(bits[i])) n++;
        return n;
    endfunction

    // sample twice a clock, away from both edges
    always @(clk) begin
        #2;
        if (checking) begin
            unknown_bits += count_unknown({code, trk_rst, hold_en, cmp_clk, done});
            samples++;
        end
    end

    // comparator answer: high in windows 1 to 3, low after
    always @(posedge cmp_clk)
        cmp <= #2 (code >= 3'd1 && code <= 3'd3);

    initial begin
        $timeformat(-9, 1, " ns", 0);
        #12 rst_n = 1'b0;
        #3 checking = 1'b1;
        #40 rst_n = 1'b1;
        $display("reset released at %0t", $time);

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
