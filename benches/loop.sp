Gilrest main loop gain by Tian injection at fb, 0, 1 and 10 mA
.include $ROOT/spice/gilrest_core.spice
.param vin_dc={vdd} vin_ac=0 ramp0=1 t_ramp=10u rip_pp=0
.include $ROOT/benches/fixture.spice

* PROBE
* fb_amp is the error amplifier's side, fb_div the divider's.
xdut vin vout vref ibias 0 probe_ret probe_in gate gate gate gate an_out an_out gilrest_core
vprobe probe_in probe_ret dc 0 ac 1
iinj 0 probe_in dc 0 ac 0
iload 0 load dc 0

.control
set num_threads=1
set loop_start = 10
set loop_sign = 1
.include $ROOT/benches/tian.inc
.endc
.end
