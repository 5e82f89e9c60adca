Gilrest VIN share of eo, a1o and the gate with the main loop open, 10 mA
.include $ROOT/spice/gilrest_core.spice
.param vin_dc={vdd} vin_ac=1 ramp0=1 t_ramp=10u rip_pp=0
.include $ROOT/benches/fixture.spice

* LOOP OPENED FOR AC
* The inductor closes the loop at DC and the capacitor holds fb_amp at AC ground.
xdut vin vout vref ibias 0 fb_div fb_amp gate gate gate gilrest_core
lbreak fb_div fb_amp 1e6
cbreak fb_amp 0 1
iload vout 0 dc 10m

.control
set num_threads=1
ac dec 20 100k 20meg
let eo = abs(v(xdut.eo)/v(vin))
let a1o = abs(v(xdut.a1o)/v(vin))
let gate_error = abs(1 - v(gate)/v(vin))
meas ac share_eo_100k find eo at=1e5
meas ac share_eo_1m find eo at=1e6
meas ac share_eo_10m find eo at=10e6
meas ac share_a1o_100k find a1o at=1e5
meas ac share_a1o_1m find a1o at=1e6
meas ac share_a1o_10m find a1o at=10e6
meas ac gate_error_100k find gate_error at=1e5
meas ac gate_error_1m find gate_error at=1e6
meas ac gate_error_5m find gate_error at=5e6
meas ac gate_error_10m find gate_error at=10e6
.endc
.end
