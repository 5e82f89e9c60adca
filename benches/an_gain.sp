Gilrest A_N signed gain into C_FB, supply gain and current
.param vin_dc={vdd} vin_ac=0 ramp0=1 t_ramp=10u rip_pp=0
.include $ROOT/benches/fixture.spice

* The output network is unused here and only needs a DC path.
rpark vout 0 1k

* BIAS AND DEVICE UNDER TEST
xbias vin 0 ibias nb pb pc 0 bias
viq vin vin_an 0
xdut vin_an 0 nb pb an_in an_out an_out an

* The gate sits at its 10 mA level. C_FB's top plate is held at AC ground, which loads
* an_out with all of C_FB, more than in the loop where the top plate moves with the input.
vsig an_in 0 dc 0.75 ac 1
vtop top 0 dc 0.75
xcfb top an_out 0 cfb
cw_an_in an_in 0 5f
cw_an_out an_out 0 10f

.control
set num_threads=1

* CURRENT
op
let iq_ua = i(viq) * 1e6
echo "an_iq_ua = $&iq_ua"

* SIGNED GAIN AND PHASE
ac dec 50 100k 10g
let g = v(an_out)/v(an_in)
let gmag = mag(g)
let gsigned = real(g)/abs(real(g)) * gmag
let gphase = 180/pi*cph(g)
meas ac an_gain_1m find gsigned at=1e6
meas ac an_gain_5m find gsigned at=5e6
meas ac an_gain_10m find gsigned at=10e6
meas ac an_phase_1m_deg find gphase at=1e6
meas ac an_phase_5m_deg find gphase at=5e6
meas ac an_phase_10m_deg find gphase at=10e6

* BANDWIDTH
* The -3 dB point is taken from the gain at 5 MHz, on the first fall above 5 MHz.
meas ac g5 find gmag at=5e6
let g3 = g5/sqrt(2)
set g3db = "$&g3"
meas ac bw_hz when gmag=$g3db fall=last
let an_bw_mhz = bw_hz/1e6
echo "an_bw_mhz = $&an_bw_mhz"

* SUPPLY GAIN
* VIN carries the AC signal and an_in is held at AC ground.
alter @vsig[acmag] = 0
alter @vsup[acmag] = 1
ac dec 20 100k 100meg
let s = mag(v(an_out)/v(vin))
meas ac an_supply_1m find s at=1e6
meas ac an_supply_10m find s at=10e6
meas ac an_supply_worst max s from=0.99e6 to=10.01e6
ac lin 1 5meg 5meg
let s5 = mag(v(an_out)/v(vin))
echo "an_supply_5m = $&s5"
.endc
.end
