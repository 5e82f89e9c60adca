Gilrest line regulation from VIN 1.75 to 1.95 V at 10 mA
.include $ROOT/spice/gilrest_core.spice
.include $ROOT/spice/gilrest.spice
.param vin_dc={vdd} vin_ac=0 ramp0=1 t_ramp=10u rip_pp=0
.include $ROOT/benches/fixture.spice

xdut vin vout vref ibias 0 gilrest
iload 0 load dc 10m

.control
set num_threads=1

* The fallback transient operating point takes VIN from the source's PWL and not from its DC
* value, so both are altered.
foreach vin_set 1.75 1.95
  alter vsup dc = $vin_set
  alter @vsup[pwl] = [ 0 $vin_set 10u $vin_set ]
  op
  let vout_op = v(vout)
  set run_{$vin_set} = $curplot
end

let vout_low_v = {$run_1.75}.vout_op
let vout_high_v = {$run_1.95}.vout_op
let line_reg_mv_per_v = (vout_high_v - vout_low_v)*1000/0.2
echo "vout_low_v = $&vout_low_v"
echo "vout_high_v = $&vout_high_v"
echo "line_reg_mv_per_v = $&line_reg_mv_per_v"
.endc
.end
