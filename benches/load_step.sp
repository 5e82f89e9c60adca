Gilrest load step from 0 to 10 mA and back with 100 ns edges
.include $ROOT/spice/gilrest_core.spice
.include $ROOT/spice/gilrest.spice
.param vin_dc={vdd} vin_ac=0 ramp0=1 t_ramp=10u rip_pp=0
.include $ROOT/benches/fixture.spice

xdut vin vout vref ibias 0 gilrest
iload 0 load dc 0 pwl(0 0 5u 0 5.1u 10m 45u 10m 45.1u 0)
.save v(vout) v(load)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 85u
wrdata load_step.txt v(vout) v(load)
meas tran vout_before_v avg v(vout) from=3u to=5u
meas tran vout_loaded_v avg v(vout) from=43u to=45u
meas tran vout_min_v min v(vout) from=5u to=45u
meas tran vout_max_v max v(vout) from=45u to=85u
let undershoot = (vout_before_v - vout_min_v)*1000
let overshoot = (vout_max_v - vout_loaded_v)*1000
echo "undershoot_mv = $&undershoot"
echo "overshoot_mv = $&overshoot"
.endc
.end
