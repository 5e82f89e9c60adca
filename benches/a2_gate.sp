Gilrest chain gains and the gate pole with the main loop open, 10 mA
.include $ROOT/spice/gilrest_core.spice
.param vin_dc={vdd} vin_ac=0 ramp0=1 t_ramp=10u rip_pp=0
.include $ROOT/benches/fixture.spice

* LOOP OPENED FOR AC
xdut vin vout vref ibias 0 fb_div fb_amp gate gate gate gilrest_core
lbreak fb_div fb_amp 1e6
cbreak fb_amp drive 1
vdrive drive 0 dc 0 ac 1
igate 0 gate dc 0 ac 0
iload vout 0 dc 10m

.control
set num_threads=1

* STAGE GAINS
ac lin 1 1k 1k
let ota_gain_db = db(v(xdut.eo)/v(fb_amp))
let a1_gain_db = db(v(xdut.a1o)/v(xdut.eo))
let a2_gain_db = db(v(gate)/v(xdut.a1o))
let chain_gain_db = db(v(gate)/v(fb_amp))
let a2_sign = real(v(gate)/v(xdut.a1o))/abs(v(gate)/v(xdut.a1o))
echo "ota_gain_db = $&ota_gain_db"
echo "a1_gain_db = $&a1_gain_db"
echo "a2_gain_db = $&a2_gain_db"
echo "a2_sign = $&a2_sign"
echo "chain_gain_db = $&chain_gain_db"
let ota_corner = ota_gain_db - 3
set ota_corner_db = "$&ota_corner"
ac dec 20 1k 1g
let ota = db(v(xdut.eo)/v(fb_amp))
meas ac ota_pole_hz when ota=$ota_corner_db
let ota_pole_mhz = ota_pole_hz/1e6
echo "ota_pole_mhz = $&ota_pole_mhz"

* GATE ADMITTANCE
alter @vdrive[acmag] = 0
alter @igate[acmag] = 1
ac lin 1 10k 10k
let conductance = real(1/v(gate))
set gate_conductance = "$&conductance"
ac lin 1 10meg 10meg
let capacitance = imag(1/v(gate))/(2*pi*10e6)
set gate_capacitance = "$&capacitance"
let gate_pole_mhz = $gate_conductance/(2*pi*$gate_capacitance)/1e6
let gate_conductance_us = $gate_conductance*1e6
let gate_capacitance_pf = $gate_capacitance*1e12
echo "gate_conductance_us = $&gate_conductance_us"
echo "gate_capacitance_pf = $&gate_capacitance_pf"
echo "gate_pole_mhz = $&gate_pole_mhz"
.endc
.end
