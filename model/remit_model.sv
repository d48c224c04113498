// remit_model: real-number model of Remit's output stage, one code at a time.
//
// The switch path, the drain capacitance and the load network are the class E circuit of the
// architecture's Model section, integrated over whole carrier periods until the drain settles.
// Time runs from zero with the input's own phase, as in the transistor runs.
//
//   vg(t)      = vg0 + sum_k vg_k cos(k w t + ph_k), k = 1..3       switch gate from the driver
//   vov        = max(0, vg - vt_sw)
//   g_lin      = 1 / (r_cas + 1 / (beta_sw vov))                    switch in triode, cascode in series
//   i_sat      = g_sat vov                                          velocity-saturated current
//   i_sw       = g_lin vd / sqrt(1 + (g_lin vd / i_sat)^2)          the path from triode to saturation
//   C(vd)      = c_code[code] + (vd < v_mid ? c_mid : 0)            mid joins the drain below its level
//
//   L_f  di_f/dt  = vdd - vd - r_f i_f                              dc feed coil and its loss
//   C(vd) dvd/dt  = i_f - i_0 - i_sw                                the drain
//   L_0  di_0/dt  = vd - v_0 - v_x - r_0 i_0                        series resonator, coil loss r_0
//   C_0  dv_0/dt  = i_0
//   C_2  dv_x/dt  = i_0 - i_5                                       pi section to the 50 ohm load
//   L_5  di_5/dt  = v_x - v_o - r_5 i_5
//   C_3  dv_o/dt  = i_5 - v_o / r_load - v_o / r_det                 the port and the detector
//
//   pout = |V_o(w)|^2 / (2 r_load)       power of the carrier into the load
//   pdc  = vdd (<i_f> + i_drv)           i_drv: driver, biases, detector and bleed
//   pae  = (pout - p_in) / pdc
//
// Every parameter is taken from block simulations at the corner that is modelled; the gate and
// i_drv come from a run of the driver whose switch drain follows this model's own drain.
module remit_model #(
    // integration
    parameter integer STEPS = 800,      // steps a carrier period
    parameter integer PERIODS = 120,    // periods run, the last AVERAGE of them averaged
    parameter integer AVERAGE = 20,
    parameter integer WAVE_POINTS = 80, // drain samples kept from the last period
    `include "remit_model_parameters.svh"
) (
    input  real        vdd,             // V, supply
    input  real        freq,            // Hz, carrier
    input  logic [2:0] code,            // bank code
    output real        pout,            // W, carrier into the load
    output real        pdc,             // W, from the supply
    output real        pae,             // %, power-added efficiency
    output real        vd_peak          // V, drain peak
);
    localparam real PI = 3.14159265358979;

    // the drain over the last period, sampled evenly from phase 0
    real wave [0:WAVE_POINTS-1];

    function automatic real code_capacitance(input logic [2:0] k);
        case (k)
            3'd0: return C_CODE0;
            3'd1: return C_CODE1;
            3'd2: return C_CODE2;
            3'd3: return C_CODE3;
            3'd4: return C_CODE4;
            3'd5: return C_CODE5;
            3'd6: return C_CODE6;
            default: return C_CODE7;
        endcase
    endfunction

    function automatic real switch_current(input real vg, input real vd);
        real vov, g_lin, i_lin, i_sat;
        vov = vg - VT_SW;
        if (vov <= 0.0 || vd <= 0.0) return 0.0;
        g_lin = 1.0 / (R_CAS + 1.0 / (BETA_SW * vov));
        i_lin = g_lin * vd;
        i_sat = G_SAT * vov;
        return i_lin / $sqrt(1.0 + (i_lin / i_sat) ** 2);
    endfunction

    task automatic run_periods(input real supply, input real f, input logic [2:0] k,
                               output real p_out, output real p_dc, output real peak);
        real w, dt, theta, c_k, c_now, vg, g_eff;
        real vd, i_f, i_0, v_0, v_x, i_5, v_o;
        real feed_charge, out_cos, out_sin, span;
        integer n, steps, first, phase;
        w = 2.0 * PI * f;
        dt = 1.0 / (f * STEPS);
        c_k = code_capacitance(k);
        // start from the dc operating point with the switch off
        vd = supply;
        i_f = 0.0;
        i_0 = 0.0;
        v_0 = supply;
        v_x = 0.0;
        i_5 = 0.0;
        v_o = 0.0;
        feed_charge = 0.0;
        out_cos = 0.0;
        out_sin = 0.0;
        peak = 0.0;
        steps = STEPS * PERIODS;
        first = STEPS * (PERIODS - AVERAGE);
        for (n = 0; n < steps; n = n + 1) begin
            phase = n % STEPS;
            theta = 2.0 * PI * phase / STEPS;
            vg = VG0 + VG1 * $cos(theta + PH1) + VG2 * $cos(2.0 * theta + PH2)
                     + VG3 * $cos(3.0 * theta + PH3);
            c_now = c_k + (vd < V_MID ? C_MID : 0.0);
            // currents first, then the capacitor voltages, the drain implicit in the switch
            i_f = i_f + dt / L_F * (supply - vd - R_F * i_f);
            i_0 = i_0 + dt / L_0 * (vd - v_0 - v_x - R_0 * i_0);
            i_5 = i_5 + dt / L_5 * (v_x - v_o - R_5 * i_5);
            v_0 = v_0 + dt / C_0 * i_0;
            v_x = v_x + dt / C_2 * (i_0 - i_5);
            v_o = v_o + dt / C_3 * (i_5 - v_o / R_LOAD - v_o / R_DET);
            g_eff = vd > 0.0 ? switch_current(vg, vd) / vd : 0.0;
            vd = (vd + dt / c_now * (i_f - i_0)) / (1.0 + dt * g_eff / c_now);
            if (n >= first) begin
                feed_charge = feed_charge + i_f * dt;
                out_cos = out_cos + v_o * $cos(theta) * dt;
                out_sin = out_sin + v_o * $sin(theta) * dt;
                if (vd > peak) peak = vd;
            end
            if (n >= steps - STEPS && phase % (STEPS / WAVE_POINTS) == 0)
                wave[phase / (STEPS / WAVE_POINTS)] = vd;
        end
        span = AVERAGE / f;
        // the carrier's amplitude is 2/span times each quadrature integral
        p_out = ((2.0 * out_cos / span) ** 2 + (2.0 * out_sin / span) ** 2) / (2.0 * R_LOAD);
        p_dc = supply * (feed_charge / span + I_DRV);
    endtask

    always @(vdd, freq, code) begin
        real p_out, p_dc, peak;
        if (vdd > 0.0 && freq > 0.0) begin
            run_periods(vdd, freq, code, p_out, p_dc, peak);
            pout = p_out;
            pdc = p_dc;
            pae = 100.0 * (p_out - P_IN) / p_dc;
            vd_peak = peak;
        end
    end
endmodule
