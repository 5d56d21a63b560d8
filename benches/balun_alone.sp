balun alone, driven through the coupling capacitor into 150 fF per side
xbalun in outp outn itail vdd 0 lna_balun
vdd vdd 0 {vdd}

* drive through the coupling capacitor
vsource source 0 dc 0 ac 1
rsource source drive 100
xcouple drive in cap_cmim w=35.91u l=35.91u

* feed the tail reference from its own supply
vreference reference 0 {vdd}
ireference reference itail 200u

* load with the mixer input
cloadp outp 0 150f
cloadn outn 0 150f

.control
set num_threads=1

* report the tail current
op
let balun_tail_ma = -1000*i(vdd)
print balun_tail_ma

* measure the differential gain
ac lin 31 3.1e9 10.6e9
let gain_db = db((v(outp)-v(outn))/v(in))
meas ac balun_gain_3g1_db find gain_db at=3.1e9
meas ac balun_gain_10g6_db find gain_db at=10.6e9

* measure the outputs' departure from opposite phase
let phase_error_deg = (pi - abs(ph(v(outp) / v(outn)))) * 180 / pi
meas ac balun_phase_error_deg max phase_error_deg from=3.1e9 to=10.6e9
.endc

.end
