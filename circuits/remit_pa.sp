* remit_pa: the amplifier, its calibration loop and bias
.include circuits/cal_logic.sp

.subckt remit_pa rf_in rf_out clk rst_n en done code0 code1 code2 vdd vss

* rf path
xcore drv_in drv_out sw_gate drain vcas code0 code1 code2 vdd vss pa_core
xpass rf_in drv_in drv_out sw_gate drain rf_out vcas vdrv vsw vdd vss pa_passives

* envelope detector and comparator
xdet rf_out vdet idet trk_rst hold_en trk hold vdd vss env_detector
xcmp trk hold cmp_clk cmp vdd vss strongarm

* bias
xbias vdrv vsw vdet idet vdd vss beta_bias

* calibration logic
xlogic clk rst_n en cmp code0 code1 code2 trk_rst hold_en cmp_clk done vdd vss cal_logic

.ends remit_pa
