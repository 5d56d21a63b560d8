ideal balun into two outputs
vsrc in 0 dc 0 ac 1
eplus outp 0 in 0 1.5
eminus outn 0 in 0 -1.5
rplus outp 0 1k
rminus outn 0 1k
.control
set filetype=ascii
ac lin 5 1e9 10e9
write outputs.raw v(in) v(outp) v(outn)
.endc
.end
