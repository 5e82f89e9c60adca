Gilrest chain gains and the gate pole with the main loop open, 10 mA
.include $ROOT/spice/gilrest_core.spice
.param vin_dc={vdd} vin_ac=0 ramp0=1 t_ramp=10u rip_pp=0
.include $ROOT/benches/fixture.spice

* LOOP OPENED BY SUPERPOSITION
* The loop stays closed at DC through vprobe. Stage gains are node ratios, which need no break.
* The gate impedance with fb_amp held at AC ground is the igate run less the vprobe run scaled
* to cancel the AC that igate leaves on fb_amp.
xdut vin vout vref ibias 0 fb_div fb_amp gate gate gate gate an_out an_out gilrest_core
vprobe fb_amp fb_div dc 0 ac 1
igate 0 gate dc 0 ac 0
iload 0 load dc 10m

.control
set num_threads=1

* OPERATING POINT
op
let vout_op = v(vout)
echo "vout_op = $&vout_op"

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
* Conductance at 10 kHz, capacitance at 10 MHz
foreach hz 10k 10meg
  alter @igate[acmag] = 0
  alter @vprobe[acmag] = 1
  ac lin 1 $hz $hz
  let fb_p = v(fb_amp)
  let gate_p = v(gate)
  set probe_run = $curplot
  alter @vprobe[acmag] = 0
  alter @igate[acmag] = 1
  ac lin 1 $hz $hz
  let fb_p = {$probe_run}.fb_p
  let gate_p = {$probe_run}.gate_p
  let y_gate = 1/(v(gate) - gate_p*v(fb_amp)/fb_p)
  let conductance = real(y_gate)
  let capacitance = imag(y_gate)/(2*pi*frequency)
  set gate_conductance_{$hz} = "$&conductance"
  set gate_capacitance_{$hz} = "$&capacitance"
end
set gate_conductance = $gate_conductance_10k
set gate_capacitance = $gate_capacitance_10meg
let gate_pole_mhz = $gate_conductance/(2*pi*$gate_capacitance)/1e6
let gate_conductance_us = $gate_conductance*1e6
let gate_capacitance_pf = $gate_capacitance*1e12
echo "gate_conductance_us = $&gate_conductance_us"
echo "gate_capacitance_pf = $&gate_capacitance_pf"
echo "gate_pole_mhz = $&gate_pole_mhz"
.endc
.end
