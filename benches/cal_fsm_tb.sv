`timescale 1ns/1ps

// The model's parameters come from iverilog -P (scripts/fsm_sim.py) and reach every model below.
module cal_fsm_tb #(
    `include "remit_model_parameters.svh"
) ();

    localparam real VDD = 1.5;
    localparam real FREQ = 2.44e9;
    localparam int CASES = 8;
    localparam logic [2:0] RESET_CODE = 3'd3;

    // en passes two synchronising flops and one edge that starts the wait, then 16 clocks of
    // wait and eight windows of four clocks
    localparam int DONE_CLOCKS = 2 + 1 + 16 + 8 * 4;
    localparam int EN_LATENCY = 3;

    // the slowest StrongARM decision, at ss_cold
    localparam real DECISION = 4.2;

    // the detector's output settles with this time constant after a code step
    localparam real DETECTOR_TAU = 2.0;
    localparam real STEP = 0.5;

    logic       clk = 1'b0;
    logic       clock_on = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       cmp = 1'bx;
    logic [2:0] code;
    logic       trk_rst, hold_en, cmp_clk, done;

    cal_fsm dut (
        .clk(clk), .rst_n(rst_n), .en(en), .cmp(cmp),
        .code(code), .trk_rst(trk_rst), .hold_en(hold_en),
        .cmp_clk(cmp_clk), .done(done)
    );

    always begin
        wait (clock_on);
        #5 clk = ~clk;
    end

    // the bank shifted by a fixed drain capacitance, so that the largest envelope falls at
    // each code in turn
    function automatic real bank_shift(input int index);
        case (index)
            0: return 240e-15;
            1: return 150e-15;
            2: return 90e-15;
            3: return 30e-15;
            4: return -60e-15;
            5: return -90e-15;
            6: return -150e-15;
            default: return -270e-15;
        endcase
    endfunction

    // carrier amplitude at the port, the detector's input, for each case and code
    real envelope [0:CASES*8-1];
    int  tables_built = 0;

    for (genvar index = 0; index < CASES; index++) begin : bank
        localparam real shift = bank_shift(index);
        real vdd = 0.0;
        real freq = FREQ;
        logic [2:0] model_code = 3'd0;
        real pout, pdc, pae, vd_peak;

        remit_model #(
            .VT_SW(VT_SW), .BETA_SW(BETA_SW), .R_CAS(R_CAS), .G_SAT(G_SAT),
            .C_CODE0(C_CODE0 + shift), .C_CODE1(C_CODE1 + shift), .C_CODE2(C_CODE2 + shift),
            .C_CODE3(C_CODE3 + shift), .C_CODE4(C_CODE4 + shift), .C_CODE5(C_CODE5 + shift),
            .C_CODE6(C_CODE6 + shift), .C_CODE7(C_CODE7 + shift), .C_MID(C_MID), .V_MID(V_MID),
            .L_F(L_F), .R_F(R_F), .L_0(L_0), .R_0(R_0), .C_0(C_0), .C_2(C_2), .L_5(L_5), .R_5(R_5),
            .C_3(C_3), .R_DET(R_DET), .R_LOAD(R_LOAD), .VG0(VG0), .VG1(VG1), .PH1(PH1), .VG2(VG2),
            .PH2(PH2), .VG3(VG3), .PH3(PH3), .I_DRV(I_DRV), .P_IN(P_IN)
        ) model (.vdd(vdd), .freq(freq), .code(model_code), .pout(pout), .pdc(pdc), .pae(pae), .vd_peak(vd_peak));

        initial begin
            #0.1 vdd = VDD;
            for (int k = 0; k < 8; k++) begin
                model_code = k[2:0];
                #0.1;
                envelope[index * 8 + k] = $sqrt(2.0 * R_LOAD * pout);
            end
            tables_built++;
        end
    end

    // detector, track and hold capacitors, comparator
    int   active = 0;
    int   code_map [0:7] = '{0, 1, 2, 3, 4, 5, 6, 7};
    real  detector = 0.0;
    real  trk = 0.0;
    real  hold = 0.0;

    function automatic real target();
        if ($isunknown(code)) return 0.0;
        return envelope[active * 8 + code_map[code]];
    endfunction

    initial #0.25 forever begin
        detector += (target() - detector) * (1.0 - $exp(-STEP / DETECTOR_TAU));
        if (trk_rst === 1'b1) trk = detector;
        if (hold_en === 1'b1) hold = detector;
        #STEP;
    end

    // the set-reset latch holds each decision until the next strobe
    always @(posedge cmp_clk)
        cmp <= #DECISION (trk > hold);

    // checks
    int failures = 0;
    int checks = 0;
    string case_name = "power-up";

    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL %s: %s at %0t", case_name, what, $time);
        end
    endtask

    // unknown outputs, sampled every 5 ns, 2 ns from the clock's edges
    int unknown_bits = 0;
    int samples = 0;

    wire [6:0] outputs = {code, trk_rst, hold_en, cmp_clk, done};

    initial #1 forever begin
        for (int i = 0; i < 7; i++)
            if ($isunknown(outputs[i])) unknown_bits++;
        samples++;
        #5;
    end

    // strobes: one a window, each half a clock long, in code order
    int   strobes = 0;
    logic [2:0] strobe_code [0:7];
    realtime strobe_rise;
    bit      strobe_high = 1'b0;

    always @(posedge cmp_clk) begin
        strobe_rise = $realtime;
        strobe_high = 1'b1;
        if (strobes < 8) strobe_code[strobes] = code;
        strobes++;
    end

    always @(negedge cmp_clk)
        if (strobe_high) begin
            strobe_high = 1'b0;
            check($realtime - strobe_rise > 4.99 && $realtime - strobe_rise < 5.01,
                  $sformatf("strobe lasted %0.2f ns", $realtime - strobe_rise));
        end

    task automatic expect_reset_outputs(input string when);
        check(code === RESET_CODE && done === 1'b0 && trk_rst === 1'b0 && hold_en === 1'b0
              && cmp_clk === 1'b0,
              $sformatf("%s: code %b done %b trk_rst %b hold_en %b cmp_clk %b", when, code, done,
                        trk_rst, hold_en, cmp_clk));
    endtask

    // the codes whose envelope is the largest of the case, under its code map
    function automatic bit largest(input int index, input logic [2:0] k);
        real top = 0.0;
        for (int j = 0; j < 8; j++)
            if (envelope[index * 8 + code_map[j]] > top) top = envelope[index * 8 + code_map[j]];
        return !$isunknown(k) && envelope[index * 8 + code_map[k]] == top;
    endfunction

    // en rises 3 ns after a clock edge; done must rise on the DONE_CLOCKS-th edge after it
    task automatic calibrate(output int clocks);
        strobes = 0;
        @(posedge clk) #3 en = 1'b1;
        repeat (EN_LATENCY) @(posedge clk);
        #1 check(code === 3'd0, $sformatf("code %0d after enable, expected 0", code));
        clocks = EN_LATENCY;
        while (done !== 1'b1 && clocks < DONE_CLOCKS + 20) begin
            @(posedge clk) #1;
            clocks++;
        end
    endtask

    task automatic expect_calibration(input int clocks);
        check(clocks == DONE_CLOCKS, $sformatf("done after %0d clocks, expected %0d", clocks, DONE_CLOCKS));
        check(strobes == 8, $sformatf("%0d strobes, expected 8", strobes));
        for (int k = 0; k < 8 && k < strobes; k++)
            check(strobe_code[k] === k[2:0], $sformatf("strobe %0d saw code %0d", k, strobe_code[k]));
        check(largest(active, code), $sformatf("latched code %0d is not the largest envelope", code));
    endtask

    // en low: done falls within the synchroniser's latency and the code stays
    task automatic release_enable(input logic [2:0] kept);
        @(posedge clk) #3 en = 1'b0;
        repeat (EN_LATENCY) @(posedge clk);
        #1 check(done === 1'b0, "done still high after en fell");
        check(code === kept, $sformatf("code %0d after en fell, expected %0d", code, kept));
        strobes = 0;
        repeat (10) @(posedge clk);
        #1 check(code === kept && done === 1'b0 && strobes == 0, "code, done or a strobe moved while en was low");
    endtask

    function automatic string codes_of_largest(input int index);
        string text = "";
        for (int k = 0; k < 8; k++)
            if (largest(index, k[2:0])) text = {text, $sformatf(" %0d", k)};
        return text;
    endfunction

    int  clocks;
    int  placed [0:7] = '{0, 0, 0, 0, 0, 0, 0, 0};
    logic [2:0] latched;

    initial begin
        // power-up: rst_n low from time zero with the clock stopped
        #2 expect_reset_outputs("reset held, clock stopped");
        #18 expect_reset_outputs("reset held, clock stopped");
        rst_n = 1'b1;
        #5 expect_reset_outputs("reset released, clock stopped");
        wait (tables_built == CASES);
        #5 clock_on = 1'b1;
        repeat (3) @(posedge clk);

        // the largest envelope at each code
        for (int index = 0; index < CASES; index++) begin
            active = index;
            case_name = $sformatf("bank shift %0.0f fF", bank_shift(index) * 1e15);
            calibrate(clocks);
            expect_calibration(clocks);
            for (int k = 0; k < 8; k++)
                if (largest(index, k[2:0])) placed[k]++;
            $display("case %s largest at%s latched %0d done after %0d clocks", case_name,
                     codes_of_largest(index), code, clocks);
            latched = code;
            repeat (10) @(posedge clk);
            #1 check(code === latched && done === 1'b1, "code or done moved after done");
            release_enable(latched);
        end
        case_name = "coverage";
        for (int k = 0; k < 8; k++)
            check(placed[k] > 0, $sformatf("no case has its largest envelope at code %0d", k));

        // two codes equal: a bank whose code 4 repeats code 3, the largest
        active = 3;
        code_map[4] = 3;
        case_name = "codes 3 and 4 equal";
        calibrate(clocks);
        expect_calibration(clocks);
        $display("case %s largest at%s latched %0d done after %0d clocks", case_name,
                 codes_of_largest(active), code, clocks);
        latched = code;
        release_enable(latched);
        code_map[4] = 4;

        // en falls in window 5 and the last calibrated code comes back; a new enable starts at 0
        active = 6;
        case_name = "en falls in window 5";
        strobes = 0;
        @(posedge clk) #3 en = 1'b1;
        wait (strobes == 6);
        @(posedge clk) #3 en = 1'b0;
        repeat (EN_LATENCY) @(posedge clk);
        #1 check(code === latched, $sformatf("code %0d after an interrupted calibration, expected %0d", code, latched));
        check(done === 1'b0, "done high after an interrupted calibration");
        strobes = 0;
        repeat (10) @(posedge clk);
        #1 check(code === latched && strobes == 0, "code or a strobe moved while en was low");
        calibrate(clocks);
        expect_calibration(clocks);
        $display("case %s largest at%s latched %0d done after %0d clocks", case_name,
                 codes_of_largest(active), code, clocks);
        release_enable(code);

        // reset in window 2, with en still high: reset values at once, then a whole calibration
        active = 1;
        case_name = "reset in window 2";
        strobes = 0;
        @(posedge clk) #3 en = 1'b1;
        wait (strobes == 3);
        @(posedge clk) #3 rst_n = 1'b0;
        #1 expect_reset_outputs("reset in a run");
        @(posedge clk) #1 expect_reset_outputs("reset in a run, after a clock edge");
        #2 rst_n = 1'b1;
        strobes = 0;
        clocks = 0;
        while (done !== 1'b1 && clocks < DONE_CLOCKS + 20) begin
            @(posedge clk) #1;
            clocks++;
        end
        expect_calibration(clocks);
        $display("case %s largest at%s latched %0d done after %0d clocks", case_name,
                 codes_of_largest(active), code, clocks);
        release_enable(code);

        $display("checks %0d failures %0d", checks, failures);
        $display("unknown_bits %0d samples %0d", unknown_bits, samples);
        $display("bench complete");
        $finish;
    end

    // bound the run by clock count
    initial begin
        wait (clock_on);
        repeat (1500) @(posedge clk);
        $display("timeout");
        $finish;
    end

endmodule
