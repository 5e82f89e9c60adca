Gilrest VOUT shorted to ground for 60 us from 10 mA, then released
.include $ROOT/spice/gilrest_core.spice
.include $ROOT/spice/gilrest.spice
.param vin_dc={vdd} vin_ac=0 ramp0=1 t_ramp=10u rip_pp=0
.include $ROOT/benches/fixture.spice

xdut vin vout vref ibias 0 gilrest
iload 0 load dc 10m

* SHORT
* 50 mOhm from the VOUT pin to ground, switched in and out with 100 ns edges. The conductance
* is a behavioural source in the testbench, so the switch has no threshold to step across.
vshort short_on 0 dc 0 pwl(0 0 10u 0 10.1u 1 70u 1 70.1u 0)
bshort vout 0 i = v(vout)*v(short_on)/50m
.save v(vout) v(short_on)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 150u
let short_current = v(vout)*v(short_on)/50m
meas tran short_a avg short_current from=40u to=70u
let short_ma = short_a*1000
echo "short_ma = $&short_ma"
meas tran vout_peak_v max v(vout) from=70u to=150u

* The step can collapse to below the printed time resolution, which would write one time
* twice with two values, so the record is put on the 20 ns grid first.
linearize v(vout)
wrdata short.txt v(vout)
.endc
.end
