Gilrest supply rejection at 10 mA, whole regulator extracted
.param vin_dc={vdd} vin_ac=1 ramp0=1 t_ramp=10u rip_pp=0
.include $ROOT/benches/fixture.spice

xdut vin vout vref ibias 0 gilrest
iload 0 load dc 10m

.control
set num_threads=1
ac dec 40 100k 100meg
let psr = db(v(vout)/v(vin))
meas ac psr_worst_db max psr from=1e6 to=10e6
meas ac psr_1m_db find psr at=1e6
meas ac psr_5m_db find psr at=5e6
meas ac psr_10m_db find psr at=10e6
.endc
.end
