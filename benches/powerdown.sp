supply current in power-down
.include $ROOT/spice/coil.spice
.include $ROOT/spice/lna.spice
.include $ROOT/spice/core.spice
.include $ROOT/benches/fused_part.spice
.options klu

* supply ramp with PD high from the start
vsupply vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vpower_down pd_drive 0 dc {vdd} pwl(0 0 1u {vdd})
rpower_down pd_drive lpd 50

* comparator alone on its own supply, as the controller holds it in power-down (EN and CLK low)
vcomparator comparator_vdd 0 dc {vdd} pwl(0 0 1u {vdd})
xcomparator comparator_iref comparator_vrep 0 0 comparator_out comparator_vdd 0 trim_comparator
rcomparator_iref comparator_iref 0 1meg
rcomparator_vrep comparator_vrep 0 1meg

.control
set num_threads=1
save i(vsupply) i(vcomparator) v(xcore.vb) v(xcore.itail) i(l.xcore.xlna.xls.l1)
tran 20n 21u uic
let supply = -i(vsupply) * 1e6
let comparator = -i(vcomparator) * 1e6
let stage = abs(i(l.xcore.xlna.xls.l1)) * 1e6
meas tran pd_current_ua avg supply from=20u to=21u
meas tran pd_comparator_ua avg comparator from=20u to=21u
meas tran pd_stage_ua avg stage from=20u to=21u
meas tran pd_vb_v find v(xcore.vb) at=21u
meas tran pd_itail_v find v(xcore.itail) at=21u
.endc
.end
