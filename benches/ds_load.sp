Gilrest load regulation from 0 to 10 mA
.include $ROOT/spice/gilrest_core.spice
.include $ROOT/spice/gilrest.spice
.param vin_dc={vdd} vin_ac=0 ramp0=1 t_ramp=10u rip_pp=0
.include $ROOT/benches/fixture.spice

xdut vin vout vref ibias 0 gilrest
iload 0 load dc 0

.control
set num_threads=1
op
let vout_op = v(vout)
set unloaded = $curplot
alter iload dc = 10m
op

let vout_0ma_v = {$unloaded}.vout_op
let vout_10ma_v = v(vout)
let load_reg_mv = (vout_10ma_v - vout_0ma_v)*1000
let load_reg_mv_per_ma = load_reg_mv/10
echo "vout_0ma_v = $&vout_0ma_v"
echo "vout_10ma_v = $&vout_10ma_v"
echo "load_reg_mv = $&load_reg_mv"
echo "load_reg_mv_per_ma = $&load_reg_mv_per_ma"
.endc
.end
