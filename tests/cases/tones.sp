three tones into a resistor
vsrc in 0 dc 0 sin(0 10m 3.1e9) 
bsum sum 0 v = v(in) + 20m*sin(2*3.14159265358979*6.85e9*time + 0.5) + 5m*sin(2*3.14159265358979*10.6e9*time)
rsum sum 0 1k
.control
set filetype=ascii
tran 1p 22n 0 1p
write tones.raw v(sum)
.endc
.end
