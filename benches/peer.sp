Gilrest against its peer with C_FB disconnected, 10 mA
.include $ROOT/spice/gilrest_core.spice
.param vin_dc={vdd} vin_ac=1 ramp0=1 t_ramp=10u rip_pp=0
.include $ROOT/benches/fixture.spice

* The peer ties the top plate to ground, so A_N keeps its load and the gate loses C_FB.
xdut vin vout vref ibias 0 fb fb gate gate cfb_top gilrest_core
rjoin cfb_top gate 1m
rpeer cfb_top 0 1e12
iload vout 0 dc 10m

.control
set num_threads=1

* GILREST
ac lin 1 5meg 5meg
let gilrest_psr = db(v(vout)/v(vin))
let gilrest_track = abs(1 - v(gate)/v(vin))
let a = gilrest_psr[0]
let b = gilrest_track[0]

* PEER
alter rjoin 1e12
alter rpeer 1m
ac lin 1 5meg 5meg
let peer_psr = db(v(vout)/v(vin))
let peer_track = abs(1 - v(gate)/v(vin))
let c = peer_psr[0]
let d = peer_track[0]

let gain = c - a
echo "psr_5m_db = $&a"
echo "track_5m = $&b"
echo "peer_psr_5m_db = $&c"
echo "peer_track_5m = $&d"
echo "gain_5m_db = $&gain"
.endc
.end
