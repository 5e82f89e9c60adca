Gilrest VIN share of eo, a1o and the gate with the main loop open, 10 mA
.include $ROOT/spice/gilrest_core.spice
.param vin_dc={vdd} vin_ac=1 ramp0=1 t_ramp=10u rip_pp=0
.include $ROOT/benches/fixture.spice

* LOOP OPENED FOR AC
* The inductor closes the loop at DC and the capacitor holds fb_amp at AC ground.
xdut vin vout vref ibias 0 fb_div fb_amp gate gate cfb_top gilrest_core
lbreak fb_div fb_amp 1e6
cbreak fb_amp 0 1
iload vout 0 dc 10m

* C_FB's top plate is on the gate, or on ground as in the peer.
rjoin cfb_top gate 1m
rpeer cfb_top 0 1e12

* GATE FORCING
* When switched in, the 1 F capacitor makes the gate carry exactly VIN's AC and leaves its DC
* level alone. The current it draws is the gate's error: G(1 - g_A2) + jw(C_GD + C_P + C_NEG).
efollow follow 0 vin 0 1
rforce follow force_n 1e12
cforce force_n gate 1
igate 0 gate dc 0 ac 0

.control
set num_threads=1
ac dec 20 100k 20meg
let eo = abs(v(xdut.eo)/v(vin))
let a1o = abs(v(xdut.a1o)/v(vin))
let gate_error = abs(1 - v(gate)/v(vin))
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

* GATE CONDUCTANCE G
alter @vsup[acmag] = 0
alter @igate[acmag] = 1
ac lin 1 10k 10k
let g_us = real(1/v(gate))*1e6
set gate_g_us = "$&g_us"
echo "gate_conductance_us = $gate_g_us"

* GATE ERROR WITH THE GATE HELD ON VIN
alter @vsup[acmag] = 1
alter @igate[acmag] = 0
alter rforce 1m
ac lin 1 5meg 5meg
let iforce = i(efollow)
let a2_error = abs(real(iforce))*1e6/$gate_g_us
let c_net = imag(iforce)/(2*pi*5e6)
let c_net_ff = c_net*1e15
set c_net_gilrest = "$&c_net"
echo "a2_share_error_5m = $&a2_error"
echo "gate_cap_error_ff = $&c_net_ff"
alter rjoin 1e12
alter rpeer 1m
ac lin 1 5meg 5meg
let c_peer = imag(i(efollow))/(2*pi*5e6)
let c_peer_ff = c_peer*1e15
let cancellation = 1 - $c_net_gilrest/c_peer
echo "peer_cap_error_ff = $&c_peer_ff"
echo "cancellation_5m = $&cancellation"
.endc
.end
