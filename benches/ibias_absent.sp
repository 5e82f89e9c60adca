Gilrest with IBIAS absent, weak or late, no load
.include $ROOT/spice/gilrest_core.spice
.include $ROOT/spice/gilrest.spice
.param vin_dc={vdd} vin_ac=0 ramp0=0 t_ramp=10u rip_pp=0
.include $ROOT/benches/fixture.spice

xdut vin vout vref ibias 0 gilrest
.save v(vout) v(xdut.gate) v(vin)

.control
set num_threads=1

* The IBIAS source's PWL is altered directly, because alterparam does not reach it after the
* first run. Each case starts from zero with VIN ramping over 10 us, and the last has IBIAS
* arriving 20 us late.
set worst = 0
let case = 0
foreach level 0 0.3u 0.6u 0.9u 1.2u 1.5u 2u 2u
  if case < 7
    alter @iibias[pwl] = [ 0 0 10u $level ]
  else
    alter @iibias[pwl] = [ 0 0 20u 0 30u 2u ]
  end
  tran 20n 200u uic
  meas tran peak max v(vout)
  echo "case $&case, ibias $level: vout peak $&peak"
  let worst_level = max($worst, peak)
  set worst = "$&worst_level"
  let case = case + 1
end
echo "vout_worst_v = $worst"
.endc
.end
