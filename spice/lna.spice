* bedside-balun RF path

.subckt lna RFIN OUTP OUTN VB ITAIL VREP TEST_EN VDD VSS

* cascode stage with dual feedback
xstage RFIN LGIN G S X OUT VB VREP TEST_EN VDD VSS lna_stage

* input coils
xlg LGIN G coil l=1.2n
xls S VSS coil l=0.05n

* two-resonance load
xl5 X VDD coil l=4.0n
xl6 X A coil l=1.85n
xload A VSS lna_load

* active balun
xbalun OUT OUTP OUTN ITAIL VDD VSS lna_balun

.ends lna
