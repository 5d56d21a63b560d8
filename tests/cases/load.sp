resistive load behind a 50 ohm source
vsrc src 0 dc 0 ac 1
rsrc src port 50
rload port 0 {rload}
.control
set filetype=ascii
ac lin 5 1e9 10e9
write load.raw v(src) v(port)
.endc
.end
