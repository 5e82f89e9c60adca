Gilrest 20 us replay of DC-DC ripple and a column-readout load
.include $ROOT/spice/gilrest_core.spice
.include $ROOT/spice/gilrest.spice

* The 40 mVpp triangle is centred inside 1.77 to 1.93 V, so VIN stays within 1.75 to 1.95 V.
.param vin_dc={min(max(vdd, 1.77), 1.93)} vin_ac=0 ramp0=1 t_ramp=1n rip_pp=40m
.include $ROOT/benches/fixture.spice

* COLUMN READOUT LOAD
* Row blanking at 2 mA for 2 us, conversion at 10 mA for 8 us, twice.
xdut vin vout vref ibias 0 gilrest
iload 0 load dc 2m pwl(0 2m 2u 2m 2.1u 10m 10u 10m 10.1u 2m 12u 2m 12.1u 10m 20u 10m)
.save v(vout) v(vin)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 20u
wrdata regulate.txt v(vout) v(vin)
meas tran vout_mean_v avg v(vout) from=0 to=20u
meas tran vout_min_v min v(vout) from=0 to=20u
meas tran vout_max_v max v(vout) from=0 to=20u
meas tran vin_min_v min v(vin) from=0 to=20u
meas tran vin_max_v max v(vin) from=0 to=20u
let low = (1.5 - vout_min_v)*1000
let high = (vout_max_v - 1.5)*1000
let deviation = max(low, high)
echo "deviation_mv = $&deviation"
.endc
.end
