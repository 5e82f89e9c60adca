Gilrest main loop gain by Tian injection at fb, 0, 1 and 10 mA
.include $ROOT/spice/gilrest_core.spice
.param vin_dc={vdd} vin_ac=0 ramp0=1 t_ramp=10u rip_pp=0
.include $ROOT/benches/fixture.spice

* PROBE
* vprobe sets fb_amp - fb_div, iinj drives current into fb_amp.
xdut vin vout vref ibias 0 fb_div fb_amp gate gate gate gilrest_core
vprobe fb_amp fb_div dc 0 ac 1
iinj 0 fb_amp dc 0 ac 0
iload 0 load dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let loads = vector(3)
let loads[0] = 0
let loads[1] = 1m
let loads[2] = 10m
let case = 0
foreach name 0ma 1ma 10ma
  let load = loads[case]
  alter iload dc = $&load

* voltage injection
  alter @vprobe[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 20 10 10g
  let tv = -v(fb_div)/v(fb_amp)
  set voltage_run = $curplot

* current injection
  alter @vprobe[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 10 10g
  let iprobe = -i(vprobe)
  let ti = -iprobe/(iprobe + 1)

  let t = ({$voltage_run}.tv*ti - 1)/({$voltage_run}.tv + ti + 2)
  wrdata loop_{$name}.txt t
  let case = case + 1
end
.endc
.end
