Gilrest against its peer with C_FB disconnected, 10 mA
.include $ROOT/spice/gilrest_core.spice
.param vin_dc={vdd} vin_ac=1 ramp0=1 t_ramp=10u rip_pp=0
.include $ROOT/benches/fixture.spice

* The peer ties the top plate to ground, so A_N keeps its load and the gate loses C_FB.
xdut vin vout vref ibias 0 fb fb gate gate cfb_top gate an_out an_out gilrest_core
rjoin cfb_top gate 1m
rpeer cfb_top 0 1e12
iload 0 load dc 10m

.control
set num_threads=1

* The peer's curve comes from a sweep of its own; Gilrest's is psr's. Taking the figures from
* the sweep at=5e6 would interpolate them, which moves the PSR at 5 MHz by about 0.01 dB.
set wr_singlescale
set wr_vecnames

* GILREST
ac lin 1 5meg 5meg
let psr = db(v(vout)/v(vin))
let track = abs(1 - v(gate)/v(vin))
set gilrest_psr = "$&psr"
set gilrest_track = "$&track"

* PEER
alter rjoin 1e12
alter rpeer 1m
ac dec 20 100k 100meg
let psr = db(v(vout)/v(vin))
wrdata peer_peer.txt psr
ac lin 1 5meg 5meg
let psr = db(v(vout)/v(vin))
let track = abs(1 - v(gate)/v(vin))
let gain_5m_db = psr - $gilrest_psr
echo "psr_5m_db = $gilrest_psr"
echo "track_5m = $gilrest_track"
echo "peer_psr_5m_db = $&psr"
echo "peer_track_5m = $&track"
echo "gain_5m_db = $&gain_5m_db"
.endc
.end
