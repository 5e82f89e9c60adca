A1 output with 5 uA in its input device, extracted
.include $ROOT/spice/bias.spice

* SUPPLY AND BIAS
vsup vsup 0 dc {vdd}
rvin vsup vin 50m
iibias vin ibias dc {ibias}
ribias vin ibias 20meg
cibias vin ibias 50f
xbias vin 0 ibias nb pb pc 0 bias

* INPUT LEVEL
* A schematic copy of XMin finds the gate voltage at which it carries 5 uA, with its drain held
* at A1's output level.
xref ref_drain ref_gate 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.6 ps=5.6
vref_drain ref_drain 0 dc 0.7
vref_gate ref_gate 0 dc 0.6

* DUT
* A copy of A2's input device, with its drain at the 0.3 V that A2's cascode leaves it, reads
* the current that A1's output sets in A2. The 5 fF is the a1o wire.
vdrive in 0 dc 0.6 ac 1
xdut vin 0 in out nb pb pc a1
xload load_drain out 0 0 sky130_fd_pr__nfet_01v8 w=3.3 l=1 ad=0.96 as=0.96 pd=7.18 ps=7.18
vload load_drain 0 dc 0.3
cwire out 0 5f

.control
set num_threads=1

* 5 uA LEVEL
* The reference's drain follows A1's output once, which is enough at 1 mV.
dc vref_gate 0.2 1.2 0.001
meas dc level when i(vref_drain)=-5u
alter vdrive dc = $&level
op
let out_v = v(out)
alter vref_drain dc = $&out_v
dc vref_gate 0.2 1.2 0.001
meas dc level when i(vref_drain)=-5u
set in_level = "$&level"
alter vdrive dc = $in_level
op
let out_v = v(out)
let drive_ua = -i(vload)*1e6
echo "a1_in_v = $in_level"
echo "a1_out_v = $&out_v"
echo "a1_drive_ua = $&drive_ua"

* GAIN AND POLE
ac lin 1 10k 10k
let gain_db = db(v(out)/v(in))
set gain_level = "$&gain_db"
echo "a1_gain_db = $gain_level"
ac dec 20 1meg 10g
let corner_db = $gain_level - 3
meas ac pole when vdb(out)=corner_db
let pole_mhz = pole/1e6
echo "a1_pole_mhz = $&pole_mhz"
.endc
.end
