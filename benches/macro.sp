macro gain with the coils off the macro, fused to code 16
.include $ROOT/spice/coil.spice

* S strap's inductance over its return, the rf bench's estimate (Magic extracts none)
.param ls_strap = 12.48p

* supply
vsupply vdd 0 dc {vdd}

* 50 ohm source, pad and mixer load
vsrc src 0 dc 0 ac 1
rsrc src rfin 50
cpad rfin 0 50f
cloadp outp 0 150f
cloadn outn 0 150f

* input coils
xlg lgin g coil l=1.2n
xls s 0 coil l={0.05n + ls_strap}

* two-resonance load
xl5 x vdd coil l=4.0n
xl6 x a coil l=1.85n

* Hold RST_N low, so every flop of the controller sits in its reset state at the operating point.
* With TEST_MODE low the DAC then takes the fuses' code 16, and TRIM_IREF has no tester on it.
xmacro rfin outp outn vdd 0 trim_iref 0 0 0 0 0
+ vdd 0 0 0 0 trim_code4 trim_code3 trim_code2 trim_code1 trim_code0 trim_done trim_err
+ lgin g s x a bedside_balun

.control
set num_threads=1

* supply current
op
let supply_ma = -i(vsupply) * 1000
echo supply_ma = $&supply_ma

* gain over the band, only from a sane operating point
if supply_ma gt 7 and supply_ma lt 28
  ac lin 301 3.1e9 10.6e9
  let gain_db = db((v(outp) - v(outn)) / v(rfin))
  let gain_min_db = vecmin(gain_db)
  echo gain_min_db = $&gain_min_db
else
  echo error: supply current $&supply_ma mA lies outside 7 to 28 mA
end
quit 0
.endc
.end
