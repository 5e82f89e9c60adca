Gilrest output voltage at 10 mA, untrimmed
.include $ROOT/spice/gilrest_core.spice
.include $ROOT/spice/gilrest.spice
.param vin_dc={vdd} vin_ac=0 ramp0=1 t_ramp=10u rip_pp=0
.include $ROOT/benches/fixture.spice

xdut vin vout vref ibias 0 gilrest
iload 0 load dc 10m

.control
set num_threads=1
op
let vout_v = v(vout)
let fb_error_mv = (v(xdut.fb) - v(vref))*1000
echo "vout_v = $&vout_v"
echo "fb_error_mv = $&fb_error_mv"
.endc
.end
