Gilrest dropout at 10 mA
.include $ROOT/spice/gilrest_core.spice
.include $ROOT/spice/gilrest.spice
.param vin_dc={vdd} vin_ac=0 ramp0=1 t_ramp=10u rip_pp=0
.include $ROOT/benches/fixture.spice

xdut vin vout vref ibias 0 gilrest
iload 0 load dc 10m

* Dropout is VIN - VOUT at the pins where VOUT has fallen 1 % below its value at VIN 1.8 V.
* VIN is bisected at the source between 1.45 and 1.8 V, then interpolated between the last two
* operating points.
.control
set num_threads=1

* The fallback transient operating point takes VIN from the source's PWL and not from its DC
* value, so both are altered at every step.
foreach vin_set 1.8 1.45
  alter vsup dc = $vin_set
  alter @vsup[pwl] = [ 0 $vin_set 10u $vin_set ]
  op
  let vin_op = v(vin)
  let vout_op = v(vout)
  set run_{$vin_set} = $curplot
end
set reference = $run_1.8
set high = $run_1.8
set low = $run_1.45
set set_high = 1.8
set set_low = 1.45

* BISECTION
repeat 8
  let middle = ($set_high + $set_low)/2
  set vin_set = "$&middle"
  alter vsup dc = $vin_set
  alter @vsup[pwl] = [ 0 $vin_set 10u $vin_set ]
  op
  let vin_op = v(vin)
  let vout_op = v(vout)
  let edge = 0.99*{$reference}.vout_op
  if vout_op > edge
    set set_high = $vin_set
    set high = $curplot
  else
    set set_low = $vin_set
    set low = $curplot
  end
end

* EDGE
let edge = 0.99*{$reference}.vout_op
let vin_low = {$low}.vin_op
let vout_low = {$low}.vout_op
let vin_high = {$high}.vin_op
let vout_high = {$high}.vout_op
let vin_edge_v = vin_low + (edge - vout_low)*(vin_high - vin_low)/(vout_high - vout_low)
let dropout_mv = (vin_edge_v - edge)*1000
let vout_ref_v = {$reference}.vout_op
echo "vout_ref_v = $&vout_ref_v"
echo "vin_edge_v = $&vin_edge_v"
echo "dropout_mv = $&dropout_mv"
.endc
.end
