Gilrest VIN share of eo, a1o and the gate with the main loop open, 10 mA
.include $ROOT/spice/gilrest_core.spice
.param vin_dc={vdd} vin_ac=0 ramp0=1 t_ramp=10u rip_pp=0
.include $ROOT/benches/fixture.spice

* LOOP OPENED BY SUPERPOSITION
* The loop stays closed at DC through vprobe, so the operating point is the regulated one. Each
* open-loop figure is a weighted sum of runs with VIN, vprobe and igate driven in turn, with
* weights that leave fb_amp without AC, as a break holding fb_amp at AC ground would.
xdut vin vout vref ibias 0 fb_div fb_amp gate gate cfb_top gate an_out an_out gilrest_core
vprobe fb_amp fb_div dc 0 ac 0
igate 0 gate dc 0 ac 0
iload 0 load dc 10m

* C_FB's top plate is on the gate, or on ground as in the peer.
rjoin cfb_top gate 1m
rpeer cfb_top 0 1e12

.control
set num_threads=1

* OPERATING POINT
op
let vout_op = v(vout)
echo "vout_op = $&vout_op"

* VIN SHARE OF EO, A1O AND THE GATE
alter @vsup[acmag] = 1
ac dec 20 100k 100meg
let fb_v = v(fb_amp)
let vin_v = v(vin)
let eo_v = v(xdut.eo)
let a1o_v = v(xdut.a1o)
let gate_v = v(gate)
set vin_run = $curplot
alter @vsup[acmag] = 0
alter @vprobe[acmag] = 1
ac dec 20 100k 100meg
let k = {$vin_run}.fb_v/v(fb_amp)
let vin_open = {$vin_run}.vin_v - k*v(vin)
let eo = abs(({$vin_run}.eo_v - k*v(xdut.eo))/vin_open)
let a1o = abs(({$vin_run}.a1o_v - k*v(xdut.a1o))/vin_open)
let gate_error = abs(1 - ({$vin_run}.gate_v - k*v(gate))/vin_open)
meas ac share_eo_100k find eo at=1e5
meas ac share_eo_1m find eo at=1e6
meas ac share_eo_10m find eo at=10e6
meas ac share_a1o_100k find a1o at=1e5
meas ac share_a1o_1m find a1o at=1e6
meas ac share_a1o_10m find a1o at=10e6
meas ac gate_error_100k find gate_error at=1e5
meas ac gate_error_1m find gate_error at=1e6
meas ac gate_error_5m find gate_error at=5e6
meas ac gate_error_10m find gate_error at=10e6
meas ac gate_error_worst max gate_error from=99e3 to=10.01e6

* GATE CONDUCTANCE G AT 10 KHZ
ac lin 1 10k 10k
let fb_p = v(fb_amp)
let gate_p = v(gate)
set probe_run = $curplot
alter @vprobe[acmag] = 0
alter @igate[acmag] = 1
ac lin 1 10k 10k
let z_gate = v(gate) - {$probe_run}.gate_p*v(fb_amp)/{$probe_run}.fb_p
let g_us = real(1/z_gate)*1e6
set gate_g_us = "$&g_us"
echo "gate_conductance_us = $gate_g_us"

* GATE HELD ON VIN AT 5 MHZ
* Weights a (vprobe) and b (igate) on top of the VIN run null fb_amp and make the gate equal
* VIN. The current b that igate must then inject is G(1 - g_A2) + jw(C_GD + C_P + C_NEG).
* Pass 0 has C_FB on the gate, pass 1 has its plate on ground.
foreach joint 0 1
  if $joint eq 1
    alter rjoin 1e12
    alter rpeer 1m
  end
  alter @igate[acmag] = 0
  alter @vsup[acmag] = 1
  ac lin 1 5meg 5meg
  let fb_1 = v(fb_amp)
  let err_1 = v(gate) - v(vin)
  let vin_1 = v(vin)
  set run_1 = $curplot
  alter @vsup[acmag] = 0
  alter @vprobe[acmag] = 1
  ac lin 1 5meg 5meg
  let fb_2 = v(fb_amp)
  let err_2 = v(gate) - v(vin)
  let vin_2 = v(vin)
  set run_2 = $curplot
  alter @vprobe[acmag] = 0
  alter @igate[acmag] = 1
  ac lin 1 5meg 5meg
  let fb_1 = {$run_1}.fb_1
  let err_1 = {$run_1}.err_1
  let vin_1 = {$run_1}.vin_1
  let fb_2 = {$run_2}.fb_2
  let err_2 = {$run_2}.err_2
  let vin_2 = {$run_2}.vin_2
  let fb_3 = v(fb_amp)
  let err_3 = v(gate) - v(vin)
  let det = fb_2*err_3 - fb_3*err_2
  let a = (fb_3*err_1 - fb_1*err_3)/det
  let b = (fb_1*err_2 - fb_2*err_1)/det
  let i_hold = b/(vin_1 + a*vin_2 + b*v(vin))
  let c_hold = imag(i_hold)/(2*pi*5e6)
  if $joint eq 0
    let a2_error = abs(real(i_hold))*1e6/$gate_g_us
    echo "a2_share_error_5m = $&a2_error"
    let c_net_ff = c_hold*1e15
    echo "gate_cap_error_ff = $&c_net_ff"
    set c_net = "$&c_hold"
  else
    let c_peer_ff = c_hold*1e15
    echo "peer_cap_error_ff = $&c_peer_ff"
    let cancellation = 1 - $c_net/c_hold
    echo "cancellation_5m = $&cancellation"
  end
end
.endc
.end
