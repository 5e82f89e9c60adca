Gate pull-up released by bias-good, extracted
.include $ROOT/spice/bias.spice

* SUPPLY AND BIAS
vsup vsup 0 dc {vdd}
rvin vsup vin 50m
iibias vin ibias dc {ibias}
ribias vin ibias 20meg
cibias vin ibias 50f
xbias vin 0 ibias nb pb pc settle bias

* DUT
* The gate is held at 1.0 V, inside the pass gate's range from 10 mA to no load.
vgate gate 0 dc 1.0
xdut vin gate 0 pb settle pullup

.control
set num_threads=1

* PULL CURRENT AGAINST IBIAS
* vgate sinks what the pull-up drives into the gate.
dc iibias 0 2.4u 5n
let pull = i(vgate)
meas dc release_a when pull=1u fall=1
let release_ua = release_a*1e6
echo "pullup_release_ua = $&release_ua"
meas dc pull_none find pull at=0
let pull_none_ua = pull_none*1e6
echo "pullup_pull_none_ua = $&pull_none_ua"
meas dc pull_full find pull at=2u
let pull_full_na = pull_full*1e9
echo "pullup_leak_full_na = $&pull_full_na"
.endc
.end
