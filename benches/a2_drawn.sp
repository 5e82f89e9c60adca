A2 output pole into a stand-in for the pass gate at the 10 mA level, extracted
.include $ROOT/spice/bias.spice
.include $ROOT/spice/pass.spice
.param in_level=0.6

* SUPPLY AND BIAS
vsup vsup 0 dc {vdd}
rvin vsup vin 50m
iibias vin ibias dc {ibias}
ribias vin ibias 20meg
cibias vin ibias 50f
xbias vin 0 ibias nb pb pc 0 bias

* DUT
* rf is joined to out, as one level up. The 4 pF to VIN stands in for the pass gate at 10 mA,
* which the regulator's a2_gate bench reads as 4.0 pF.
vdrive drive 0 dc {in_level} ac 1
rin drive in 10k
xdut vin 0 in out nb pb out a2
cgate out vin 4p
iout vin out dc 0 ac 0

* GATE LEVEL
* A pass device of its own, apart from A2, finds the gate voltage at which it carries
* 10 mA into 1.5 V. That level moves from 0.55 V to 1.05 V over the corners, and A2's
* output conductance moves with it, so a fixed 1.0 V misstates the pole.
xlevel vin level level_drain pass
vlevel level 0 dc 1.0
vdrain level_drain 0 dc 1.5

.control
set num_threads=1

* 10 mA LEVEL
dc vlevel 0.2 1.5 0.001
meas dc a2_level_v when i(vdrain)=10m
set out_level = "$&a2_level_v"

* INPUT LEVEL FOR OUT AT THE 10 mA LEVEL
dc vdrive 0.2 1.2 0.002
meas dc a2_in_v when v(out)=$out_level
set in_level = "$&a2_in_v"
alter vdrive dc = $in_level
op
let out_v = v(out)
echo "a2_out_v = $&out_v"

* GAIN
ac lin 1 10k 10k
let gain_db = db(v(out)/v(in))
echo "a2_gain_db = $&gain_db"

* OUTPUT CONDUCTANCE AND GATE POLE
alter @vdrive[acmag] = 0
alter @iout[acmag] = 1
ac lin 1 10k 10k
let y_out = 1/v(out)
let gout_us = real(y_out)*1e6
let pole_mhz = real(y_out)/(2*pi*4e-12)/1e6
echo "a2_gout_us = $&gout_us"
echo "a2_pole_mhz = $&pole_mhz"
.endc
.end
