Error amplifier differential gain with its output at A1's input level, extracted
.include $ROOT/spice/bias.spice
.include $ROOT/spice/a1.spice

* SUPPLY AND BIAS
vsup vsup 0 dc {vdd}
rvin vsup vin 50m
iibias vin ibias dc {ibias}
ribias vin ibias 20meg
cibias vin ibias 50f
xbias vin 0 ibias nb pb pc 0 bias

* A1's INPUT LEVEL
* A schematic copy of A1's input device finds the gate voltage at which it carries 5 uA.
xref ref_drain ref_gate 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.6 ps=5.6
vref_drain ref_drain 0 dc 0.75
vref_gate ref_gate 0 dc 0.6

* DUT
* Both inputs sit at VREF, with the difference split between them. A1 is the load, as in the
* regulator, with the 5 fF of the eo wire.
vcm cm 0 dc {vref}
vdiff inp cm dc 0 ac 0.5
vinn inn cm dc 0 ac 0.5 180
xdut vin 0 inp inn out nb pb pc ota
xa1 vin 0 out a1o nb pb pc a1
cwire out 0 5f

.control
set num_threads=1

* 5 uA LEVEL
dc vref_gate 0.2 1.2 0.001
meas dc level when i(vref_drain)=-5u
set out_level = "$&level"
echo "ota_target_v = $out_level"

* DIFFERENCE THAT PUTS THE OUTPUT THERE
* The output falls as inp rises, since inp drives the fold on the diode's far side.
dc vdiff -0.02 0.02 0.00002
meas dc offset when v(out)=$out_level
set offset_level = "$&offset"
alter vdiff dc = $offset_level
op
let out_v = v(out)
let offset_mv = $offset_level*1000
echo "ota_out_v = $&out_v"
echo "ota_offset_mv = $&offset_mv"

* GAIN
ac lin 1 1k 1k
let gain_db = db(v(out))
echo "ota_gain_db = $&gain_db"
.endc
.end
