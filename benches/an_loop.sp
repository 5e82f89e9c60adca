Gilrest A_N follower loop by Tian injection at the follower gate, C_FB on the output
.param vin_dc={vdd} vin_ac=0 ramp0=1 t_ramp=10u rip_pp=0
.include $ROOT/benches/fixture.spice

* The output network is unused here and only needs a DC path.
rpark vout 0 1k

* BIAS AND DEVICE UNDER TEST
* C_FB's top plate is held at AC ground, its heaviest load on an_out. The input sits at the
* gate's 10 mA level.
xbias vin 0 ibias nb pb pc 0 bias
xdut vin 0 nb pb an_in probe_ret probe_in an
vin_level an_in 0 dc 0.75
vtop top 0 dc 0.75
xcfb top probe_ret 0 cfb
cw_an_in an_in 0 5f
cw_an_out probe_ret 0 10f

* PROBE
* The follower gate is the amplifying side, an_out the returning side.
vprobe probe_in probe_ret dc 0 ac 1
iinj 0 probe_in dc 0 ac 0

* The Tian fragment steps iload. Nothing here depends on it, so the three cases agree.
iload 0 unused dc 0
runused unused 0 1

.control
set num_threads=1
set loop_start = 10k
set loop_sign = 1
.include $ROOT/benches/tian.inc
.endc
.end
