* calibration logic, cal_fsm in Icarus between kit buffers

.subckt cal_logic clk rst_n en cmp code0 code1 code2 trk_rst hold_en cmp_clk done vdd vss

* input buffers
xin_clk clk vss vss vdd vdd clk_buf sky130_fd_sc_hd__buf_1 $ one gate load on the clock line
xin_rst rst_n vss vss vdd vdd rst_buf sky130_fd_sc_hd__buf_1 $ smallest buffer, a slow control input
xin_en en vss vss vdd vdd en_buf sky130_fd_sc_hd__buf_1 $ smallest buffer, a slow control input
xin_cmp cmp vss vss vdd vdd cmp_buf sky130_fd_sc_hd__buf_1 $ smallest buffer, light load on the comparator latch

* into the digital domain
* Thresholds sit at mid-rail so that a slow edge never reaches Icarus as an unknown.
ain [clk_buf rst_buf en_buf cmp_buf] [d_clk d_rst_n d_en d_cmp] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* state machine
* The vvp image comes from the build, and signoff writes the project root in
* place of $ROOT, also in included files. The delay stands for a flop's clock
* to output time in sky130_fd_sc_hd.
acal [d_clk d_rst_n d_en d_cmp] [d_code2 d_code1 d_code0 d_trk_rst d_hold_en d_cmp_clk d_done] fsm
.model fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_fsm.vvp"] delay=300p

* back to the rail
aout [d_code2 d_code1 d_code0 d_trk_rst d_hold_en d_cmp_clk d_done] [a_code2 a_code1 a_code0 a_trk_rst a_hold_en a_cmp_clk a_done] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p input_load=1f

* output drivers
xout_code0 a_code0 vss vss vdd vdd code0 sky130_fd_sc_hd__buf_8 $ up to 1.7 pF of bank switch gate
xout_code1 a_code1 vss vss vdd vdd code1 sky130_fd_sc_hd__buf_8 $ up to 1.7 pF of bank switch gate
xout_code2 a_code2 vss vss vdd vdd code2 sky130_fd_sc_hd__buf_8 $ up to 1.7 pF of bank switch gate
xout_trk a_trk_rst vss vss vdd vdd trk_rst sky130_fd_sc_hd__buf_2 $ small reset switch gate
xout_hold a_hold_en vss vss vdd vdd hold_en sky130_fd_sc_hd__buf_2 $ small hold switch gate
xout_cmp a_cmp_clk vss vss vdd vdd cmp_clk sky130_fd_sc_hd__buf_4 $ comparator clock, sharp edge for the strobe
xout_done a_done vss vss vdd vdd done sky130_fd_sc_hd__buf_2 $ one pin

* wire loads, estimated
cw_clk clk_buf vss 5f
cw_rst rst_buf vss 5f
cw_en en_buf vss 5f
cw_cmp_in cmp_buf vss 5f
cw_code0 code0 vss 20f
cw_code1 code1 vss 20f
cw_code2 code2 vss 20f
cw_trk trk_rst vss 10f
cw_hold hold_en vss 10f
cw_cmp cmp_clk vss 10f
cw_done done vss 10f

.ends cal_logic
