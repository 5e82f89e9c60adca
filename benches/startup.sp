Gilrest start-up with VIN, VREF and IBIAS ramping together in 10 us, 150 Ohm load
.include $ROOT/spice/gilrest_core.spice
.include $ROOT/spice/gilrest.spice
.param vin_dc={vdd} vin_ac=0 ramp0=0 t_ramp=10u rip_pp=0
.include $ROOT/benches/fixture.spice

xdut vin vout vref ibias 0 gilrest
rload vout 0 150
.save v(vout) v(vin) @cout[i]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The run stops 30 us past the 50 us limit. That still shows VOUT staying in its window, and
* keeps the 60 mismatch runs short.
tran 20n 80u uic
meas tran vout_end_v find v(vout) at=80u
meas tran vout_peak_v max v(vout) from=10u to=80u

* INRUSH INTO THE OUTPUT CAPACITOR
let cout_current = @cout[i]
let peak = vecmax(cout_current)
let inrush_ma = peak*1000
let inrush_at_us = vecmax(time*(cout_current ge peak))*1e6
echo "inrush_ma = $&inrush_ma"
echo "inrush_at_us = $&inrush_at_us"

* Gear can cut the step below the printed time resolution and write one time twice with two
* values, so the record goes on the 20 ns grid first.
linearize v(vout)
wrdata startup.txt v(vout)
.endc
.end
