Gilrest start-up inrush into the output capacitor, VIN, VREF and IBIAS ramping together in 10 us
.include $ROOT/spice/gilrest_core.spice
.include $ROOT/spice/gilrest.spice
.param vin_dc={vdd} vin_ac=0 ramp0=0 t_ramp=10u rip_pp=0
.include $ROOT/benches/fixture.spice

* The start-up bench's conditions, cut at 60 us because VOUT settles by 33 us at the slowest corner.
xdut vin vout vref ibias 0 gilrest
rload vout 0 150
.save @cout[i] v(vout)

.control
set num_threads=1
tran 20n 60u uic
let cout_current = @cout[i]
let peak = vecmax(cout_current)
let inrush_ma = peak*1000
let inrush_at_us = vecmax(time*(cout_current ge peak))*1e6
meas tran vout_end_v find v(vout) at=60u
echo "inrush_ma = $&inrush_ma"
echo "inrush_at_us = $&inrush_at_us"
.endc
.end
