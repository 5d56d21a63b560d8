matched 3 dB pi attenuator
vsrc src 0 dc 0 ac 1
rsrc src in 50
rshunt1 in 0 292.4
rseries in out 17.61
rshunt2 out 0 292.4
rload out 0 50 noisy=0
.control
set filetype=ascii
noise v(out) vsrc lin 5 1e9 10e9
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum
.endc
.end
