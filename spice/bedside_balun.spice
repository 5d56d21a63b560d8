* bedside-balun macro

* The controller runs in Icarus through d_cosim. The deck that includes this file must hold
* the compiled controller as trim_ctrl.vvp in its own folder and define the parameter vdd_logic.
.subckt bedside_balun RFIN OUTP OUTN VDD VSS TRIM_IREF TEST_MODE TRIM_CLK RST_N PD LP
+ FUSE4 FUSE3 FUSE2 FUSE1 FUSE0 TRIM_CODE4 TRIM_CODE3 TRIM_CODE2 TRIM_CODE1 TRIM_CODE0 TRIM_DONE TRIM_ERR

* One threshold, so an edge never passes through X: 0 to X to 1 would be two rising edges in Verilog.
.model logic_in adc_bridge in_low={0.5*vdd_logic} in_high={0.5*vdd_logic} rise_delay=20p fall_delay=20p
.model logic_out dac_bridge out_low=0 out_high={vdd_logic} t_rise=80p t_fall=80p
.model controller d_cosim simulation="ivlng" sim_args=["trim_ctrl.vvp"]

* inputs to the controller, most significant first
ain [PD FUSE4 FUSE3 FUSE2 FUSE1 FUSE0 CMP TEST_MODE RST_N TRIM_CLK]
+ [d_pd d_fuse4 d_fuse3 d_fuse2 d_fuse1 d_fuse0 d_cmp d_test_mode d_rst_n d_clk] logic_in

actrl [d_pd d_fuse4 d_fuse3 d_fuse2 d_fuse1 d_fuse0 d_cmp d_test_mode d_rst_n d_clk]
+ [d_err d_done d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_test_en d_strobe d_code4 d_code3 d_code2 d_code1 d_code0]
+ controller

aout [d_err d_done d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_test_en d_strobe d_code4 d_code3 d_code2 d_code1 d_code0]
+ [TRIM_ERR TRIM_DONE TRIM_CODE4 TRIM_CODE3 TRIM_CODE2 TRIM_CODE1 TRIM_CODE0 LTEST_EN LSTROBE LCODE4 LCODE3 LCODE2 LCODE1 LCODE0]
+ logic_out

xcore RFIN OUTP OUTN TRIM_IREF LCODE4 LCODE3 LCODE2 LCODE1 LCODE0 LSTROBE LTEST_EN PD LP CMP VDD VSS balun_core

.ends bedside_balun
