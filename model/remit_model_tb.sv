// remit_model_tb: prints the model's figures at each of the eight codes, one line a code, and
// the drain over one period at the code given by +wave_code=, if given.
// The model's parameters are given to this top level (iverilog -P remit_model_tb.NAME=value) and
// passed down unchanged; the supply and carrier come as +vdd= and +freq= on vvp's command line.
module remit_model_tb #(
    `include "remit_model_parameters.svh"
) ();
    real vdd, freq, pout, pdc, pae, vd_peak;
    logic [2:0] code;
    integer wave_code;

    remit_model #(
        .VT_SW(VT_SW), .BETA_SW(BETA_SW), .R_CAS(R_CAS), .G_SAT(G_SAT), .C_CODE0(C_CODE0), .C_CODE1(C_CODE1), .C_CODE2(C_CODE2), .C_CODE3(C_CODE3), .C_CODE4(C_CODE4), .C_CODE5(C_CODE5), .C_CODE6(C_CODE6), .C_CODE7(C_CODE7), .C_MID(C_MID), .V_MID(V_MID), .L_F(L_F), .R_F(R_F), .L_0(L_0), .R_0(R_0), .C_0(C_0), .C_2(C_2), .L_5(L_5), .R_5(R_5), .C_3(C_3), .R_DET(R_DET), .R_LOAD(R_LOAD), .VG0(VG0), .VG1(VG1), .PH1(PH1), .VG2(VG2), .PH2(PH2), .VG3(VG3), .PH3(PH3), .I_DRV(I_DRV), .P_IN(P_IN)
    ) dut (.vdd(vdd), .freq(freq), .code(code), .pout(pout), .pdc(pdc), .pae(pae), .vd_peak(vd_peak));

    initial begin
        if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("freq=%f", freq)) begin
            $display("error: give +vdd= and +freq=");
            $finish;
        end
        if (!$value$plusargs("wave_code=%d", wave_code)) wave_code = -1;
        for (int k = 0; k < 8; k++) begin
            code = k[2:0];
            #1;
            $display("code %0d pout_w %.6e pdc_w %.6e pae_pct %.4f vd_peak_v %.4f", k, pout, pdc, pae, vd_peak);
            if (k == wave_code)
                for (int i = 0; i < dut.WAVE_POINTS; i++)
                    $display("wave %0d %.6f", i, dut.wave[i]);
        end
        $finish;
    end
endmodule
