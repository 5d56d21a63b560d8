* fused part at power-up: code 16, test mode off, full mode, no reset

rcode4 vdd lcode4 10k
rcode3 lcode3 0 10k
rcode2 lcode2 0 10k
rcode1 lcode1 0 10k
rcode0 lcode0 0 10k
rstrobe lstrobe 0 10k
rtest ltest_en 0 10k
rpd lpd 0 10k
rlp llp 0 10k
rref trim_iref 0 1meg
rsrc rfin 0 50
cpad rfin 0 50f
cloadp outp 0 150f
cloadn outn 0 150f
xcore rfin outp outn trim_iref lcode4 lcode3 lcode2 lcode1 lcode0 lstrobe ltest_en lpd llp cmp vdd 0 balun_core
.include sg13g2_stdcell.spice
