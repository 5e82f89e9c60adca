Gilrest quiescent current at zero load
.include $ROOT/spice/gilrest_core.spice
.include $ROOT/spice/gilrest.spice
.param vin_dc={vdd} vin_ac=0 ramp0=1 t_ramp=10u rip_pp=0
.include $ROOT/benches/fixture.spice

* The supply current includes the 2 uA that the IBIAS source draws from VIN.
xdut vin vout vref ibias 0 gilrest
.save i(vsup) v(vout)

.control
set num_threads=1
tran 10n 20u
meas tran isup avg i(vsup) from=10u to=20u
meas tran vout_v avg v(vout) from=10u to=20u
let iq_ua = -isup*1e6
echo "iq_ua = $&iq_ua"
.endc
.end
