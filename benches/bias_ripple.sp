bias ripple and start-up
.param vin_dc={vdd} vin_ac=1 ramp0=1 t_ramp=10u rip_pp=0
.include $ROOT/benches/fixture.spice

* The output network is unused here and only needs a DC path.
rpark vout 0 1k

* DEVICE UNDER TEST
viq vin vin_bias 0
vib ibias ibias_pin 0
* settle is held low, as once bias-good has risen, so the pb filter is whole.
xdut vin_bias 0 ibias_pin nb pb pc 0 bias

* MIRROR LOADS
* Both loads keep a fixed VDS, the pfet drain being referred to VIN, so that only the bias lines
* move their currents. Fingers are the width of the input diodes, 2 um and 4 um.
vdrain_n drain_n 0 0.6
xload_n drain_n nb 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=5.8 as=5.8 pd=22.9 ps=22.9 $ 20 uA on nb
vdrain_p vin drain_p 0.9
xload_p drain_p pb vin vin sky130_fd_pr__pfet_01v8 w=40 l=1 nf=10 ad=11.6 as=11.6 pd=42.9 ps=42.9 $ 20 uA on pb

.control
set num_threads=1

* DC CURRENTS
op
let nb_ua = -i(vdrain_n) * 1e6
let pb_ua = -i(vdrain_p) * 1e6
let iq_ua = (i(viq) + i(vib)) * 1e6
echo "bias_nb_ua = $&nb_ua"
echo "bias_pb_ua = $&pb_ua"
echo "bias_iq_ua = $&iq_ua"
set nb_dc = $&nb_ua
set pb_dc = $&pb_ua

* RIPPLE PER VOLT OF VIN
ac dec 50 100k 100meg
let ripple_n = 100 * mag(i(vdrain_n)) * 1e6 / $nb_dc
let ripple_p = 100 * mag(i(vdrain_p)) * 1e6 / $pb_dc
meas ac bias_ripple_n_1m find ripple_n at=1e6
meas ac bias_ripple_n_5m find ripple_n at=5e6
meas ac bias_ripple_n_10m find ripple_n at=10e6
meas ac bias_ripple_p_1m find ripple_p at=1e6
meas ac bias_ripple_p_5m find ripple_p at=5e6
meas ac bias_ripple_p_10m find ripple_p at=10e6
meas ac bias_ripple_n_worst max ripple_n from=0.99e6 to=10.01e6
meas ac bias_ripple_p_worst max ripple_p from=0.99e6 to=10.01e6

* START-UP
* VIN, VREF and IBIAS ramp together from zero.
alterparam ramp0=0
reset
tran 20n 40u
let fraction_n = -i(vdrain_n) * 1e6 / $nb_dc
let below = fraction_n lt 0.95
let settle_us = vecmax(time * below) * 1e6
echo "bias_settle_us = $&settle_us"
.endc
.end
