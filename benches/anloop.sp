Gilrest A_N and C_FB local loop by Tian injection at an_in, 0, 1 and 10 mA
.include $ROOT/spice/gilrest_core.spice
.param vin_dc={vdd} vin_ac=0 ramp0=1 t_ramp=10u rip_pp=0
.include $ROOT/benches/fixture.spice

* PROBE
* an_in is A_N's side, the gate the returning side.
xdut vin vout vref ibias 0 fb fb probe_ret probe_in probe_ret probe_ret an_out an_out gilrest_core
vprobe probe_in probe_ret dc 0 ac 1
iinj 0 probe_in dc 0 ac 0
iload 0 load dc 0

.control
set num_threads=1
set loop_start = 10k
set loop_sign = -1
.include $ROOT/benches/tian.inc
.endc
.end
