start-up on a 100 us supply ramp
.include $ROOT/spice/coil.spice
.include $ROOT/spice/lna.spice
.include $ROOT/spice/core.spice
.include $ROOT/benches/fused_part.spice
.options klu

vsupply vdd 0 dc {vdd} pwl(0 0 100u {vdd})

.control
set num_threads=1
tran 50n 120u uic
let stage = abs(i(l.xcore.xlna.xl5.l1)) * 1000
meas tran final_ma avg stage from=119u to=120u
let deviation = abs(stage - final_ma) / abs(final_ma)
let outside = time * (deviation gt 0.02)
let settle = vecmax(outside) * 1e6 - 100
if settle < 0
  let settle = 0
end
echo stage_final_ma = $&final_ma
let supply = abs(i(vsupply)) * 1000
meas tran supply_final_ma avg supply from=119u to=120u
let balun_final = supply_final_ma - final_ma
echo balun_and_bias_final_ma = $&balun_final
set final = "$&final_ma"
set balun = "$&balun_final"
set settle = "$&settle"
op
let live_ma = abs(i(l.xcore.xlna.xl5.l1)) * 1000
echo stage_op_ma = $&live_ma
let agree = abs($final - live_ma) / live_ma
if $final > 3 & $final < 12 & $balun > 4 & $balun < 16 & agree < 0.05
  echo settle_us = $settle
else
  echo no settling time: a final current lies outside half to twice nominal or off the operating point
end
.endc
.end
