Gilrest supply rejection at 10 mA
.include $ROOT/spice/gilrest_core.spice
.include $ROOT/spice/gilrest.spice
.param vin_dc={vdd} vin_ac=1 ramp0=1 t_ramp=10u rip_pp=0
.include $ROOT/benches/fixture.spice

xdut vin vout vref ibias 0 gilrest
iload 0 load dc 10m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 100k 100meg

* PSR at the pins
let psr = db(v(vout)/v(vin))
wrdata psr.txt psr
meas ac psr_worst_db max psr from=1e6 to=10e6
meas ac psr_1m_db find psr at=1e6
meas ac psr_5m_db find psr at=5e6
meas ac psr_10m_db find psr at=10e6

* GATE TRACKING
let track = abs(1 - v(xdut.gate)/v(vin))
meas ac track_1m find track at=1e6
meas ac track_5m find track at=5e6
meas ac track_10m find track at=10e6
.endc
.end
