Gilrest with IBIAS absent, and with IBIAS arriving 20 us after VIN, no load
.include $ROOT/spice/gilrest_core.spice
.include $ROOT/spice/gilrest.spice
.param vin_dc={vdd} vin_ac=0 ramp0=0 t_ramp=10u rip_pp=0
.include $ROOT/benches/fixture.spice

xdut vin vout vref ibias 0 gilrest
ilate vin ibias dc 0 pwl(0 0 20u 0 30u 2u)
.save v(vout) v(xdut.gate) v(vin)

.control
set num_threads=1

* IBIAS ABSENT
* The fixture's IBIAS source is zeroed and the late source is held off.
alterparam ibias=0
reset
alter @ilate[pwl] = [ 0 0 200u 0 ]
tran 20n 200u uic
meas tran absent_vout_peak_v max v(vout)
meas tran absent_vout_end_v find v(vout) at=200u
meas tran absent_gate_min_v min v(xdut.gate) from=10u to=200u

* The 1 uF charges slowly, so the level it would reach is taken from the operating point.
op
let absent_vout_dc = v(vout)
let absent_gate_dc = v(xdut.gate)
echo "absent_vout_dc_v = $&absent_vout_dc"
echo "absent_gate_dc_v = $&absent_gate_dc"

* IBIAS LATE
alter @ilate[pwl] = [ 0 0 20u 0 30u 2u ]
tran 20n 200u uic
meas tran late_vout_peak_v max v(vout)
meas tran late_vout_end_v find v(vout) at=200u
.endc
.end
