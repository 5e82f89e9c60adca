Bias unit currents from the nb and pb lines, extracted
* The units are the blocks' own: a 2/1 nfet on nb and a 4/1 pfet on pb, each with its drain
* held at 1 V, the middle of the levels that the blocks' mirrors sit at.

* SUPPLY AND BIAS
vsup vsup 0 dc {vdd}
rvin vsup vin 50m
iibias vin ibias dc {ibias}
ribias vin ibias 20meg
cibias vin ibias 50f
xdut vin 0 ibias nb pb pc 0 bias

* UNITS
vnd nd 0 dc 1.0
xunit_n nd nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpd pd 0 dc 1.0
xunit_p pd pb vin vin sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
op
let unit_n = -i(vnd)*1e6
let unit_p = i(vpd)*1e6
echo "bias_unit_n_ua = $&unit_n"
echo "bias_unit_p_ua = $&unit_p"
.endc
.end
