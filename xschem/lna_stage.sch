v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascode stage with dual feedback} -560 -700 0 0 0.5 0.5 {}
C {ipin.sym} -760 -600 0 0 {name=p1 lab=RFIN}
C {iopin.sym} -760 -570 0 0 {name=p2 lab=LGIN}
C {iopin.sym} -760 -540 0 0 {name=p3 lab=G}
C {iopin.sym} -760 -510 0 0 {name=p4 lab=S}
C {iopin.sym} -760 -480 0 0 {name=p5 lab=X}
C {opin.sym} -720 -450 0 0 {name=p6 lab=OUT}
C {ipin.sym} -760 -420 0 0 {name=p7 lab=VB}
C {iopin.sym} -760 -390 0 0 {name=p8 lab=VREP}
C {ipin.sym} -760 -360 0 0 {name=p9 lab=TEST_EN}
C {iopin.sym} -760 -330 0 0 {name=p10 lab=VDD}
C {iopin.sym} -760 -300 0 0 {name=p11 lab=VSS}

T {4.08 pF: DC block, sets the low-band match with Lg and the pad} -640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -560 0 0 0 {name=Cin model=cap_cmim w=52.1e-6 l=52.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -560 -30 0 0 {name=p12 lab=RFIN}
C {lab_pin.sym} -560 30 0 0 {name=p13 lab=LGIN}

T {10 kohm: gate bias, noise current under 1.3 pA/rtHz} -460 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 -240 0 0 {name=Rb w=0.5e-6 l=19.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -270 0 0 {name=p14 lab=VB}
C {lab_pin.sym} -400 -210 0 0 {name=p15 lab=G}

T {twelve units of 4 x 2.75 um: 6 mA at 45 uA/um, gm near 46 mS, Cgs resonates with Lg and Ls} -300 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -200 0 0 0 {name=M1[11:0] l=0.13u w=11u ng=4 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=p16 lab=CASC}
C {lab_pin.sym} -220 0 0 0 {name=p17 lab=G}
C {lab_pin.sym} -180 30 0 1 {name=p18 lab=S}
C {lab_pin.sym} -180 0 0 1 {name=p19 lab=VSS}

T {twelve units like M1: low Vgs keeps M1's drain near 0.47 V, ratio 3:1 to the replica's cascode} -300 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -200 -120 0 0 {name=M2[11:0] l=0.13u w=11u ng=4 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} -180 -150 0 1 {name=p20 lab=X}
C {lab_pin.sym} -220 -120 0 0 {name=p21 lab=VDD}
C {lab_pin.sym} -180 -90 0 1 {name=p22 lab=CASC}
C {lab_pin.sym} -180 -120 0 1 {name=p23 lab=VSS}

T {325 ohm: shunt-series feedback, matches the lower band} 0 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 -280 0 0 {name=Rf w=2e-6 l=2.2375e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 -310 0 0 {name=p24 lab=X}
C {lab_pin.sym} 60 -250 0 0 {name=p25 lab=FB}

T {1.5 pF: DC block of the feedback, under 12 ohm at 9 GHz} 0 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 60 -180 0 0 {name=Cf model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 -210 0 0 {name=p26 lab=FB}
C {lab_pin.sym} 60 -150 0 0 {name=p27 lab=G}

T {1.94 pF: couples X to the balun, ten times its input capacitance} 200 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 -280 0 0 {name=Cc model=cap_cmim w=35.91e-6 l=35.91e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 -310 0 0 {name=p28 lab=X}
C {lab_pin.sym} 260 -250 0 0 {name=p29 lab=OUT}

T {Trim replica, off unless TEST_EN is high} 200 -40 0 0 0.3 0.3 {}
T {four units like M1: a third of its fingers, 5.7 um2 of gate, gate straight on VB so it settles within a clock} 160 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 300 80 0 0 {name=MR[3:0] l=0.13u w=11u ng=4 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 320 50 0 1 {name=p40 lab=RCASC}
C {lab_pin.sym} 280 80 0 0 {name=p41 lab=VB}
C {lab_pin.sym} 320 110 0 1 {name=p42 lab=RS}
C {lab_pin.sym} 320 80 0 1 {name=p43 lab=VSS}

T {four units: a third of M2, so the replica's drain follows M1's} 160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 300 0 0 0 {name=MRC[3:0] l=0.13u w=11u ng=4 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=p44 lab=VREP}
C {lab_pin.sym} 280 0 0 0 {name=p45 lab=TEST_EN}
C {lab_pin.sym} 320 30 0 1 {name=p46 lab=RCASC}
C {lab_pin.sym} 320 0 0 1 {name=p47 lab=VSS}

T {0.81 ohm: three times Ls's coil resistance, copies its DC drop at a third of the current} 160 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 320 190 0 0 {name=Rrep w=20.4e-6 l=1.07e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 160 0 0 {name=p48 lab=RS}
C {lab_pin.sym} 320 220 0 0 {name=p49 lab=VSS}
