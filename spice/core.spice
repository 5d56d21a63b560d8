* analog core of bedside-balun

* The controller's outputs (LCODE*, LSTROBE, LTEST_EN) and the mode pins (LPD, LLP) reach the analog blocks
* through kit buffers.
.subckt balun_core RFIN OUTP OUTN TRIM_IREF LCODE4 LCODE3 LCODE2 LCODE1 LCODE0 LSTROBE LTEST_EN LPD LLP CMP VDD VSS

* buffers from the logic
xbuf_code4 CODE4 LCODE4 VDD VSS sg13g2_buf_1
xbuf_code3 CODE3 LCODE3 VDD VSS sg13g2_buf_1
xbuf_code2 CODE2 LCODE2 VDD VSS sg13g2_buf_1
xbuf_code1 CODE1 LCODE1 VDD VSS sg13g2_buf_1
xbuf_code0 CODE0 LCODE0 VDD VSS sg13g2_buf_1
xbuf_strobe STROBE LSTROBE VDD VSS sg13g2_buf_1
xbuf_test TEST_EN LTEST_EN VDD VSS sg13g2_buf_2
xbuf_pd PD LPD VDD VSS sg13g2_buf_1
xbuf_lp LP LLP VDD VSS sg13g2_buf_1

* bias, amplifier and trim comparator
xbias CODE4 CODE3 CODE2 CODE1 CODE0 PD LP VB ITAIL VDD VSS bias_gen
xlna RFIN OUTP OUTN VB ITAIL VREP TEST_EN VDD VSS lna
xcmp TRIM_IREF VREP TEST_EN STROBE CMP VDD VSS trim_comparator

.ends balun_core
