Gilrest pass device: capacitances, gm and gds at 0 and 10 mA, full drive, no-load gate level
.include $ROOT/spice/gilrest_core.spice

* VOUT is held at 1.5 V, so VSD is 0.3 V at VIN 1.8 V.
vsrc vin 0 dc {vdd}
vdrain vout 0 dc 1.5 ac 0
vgate gate 0 dc 0.9 ac 0
xpass vin gate vout pass

.control
set num_threads=1

* GATE LEVELS
dc vgate 0 1.95 1m
meas dc gate_10ma_v when i(vdrain)=10m
meas dc gate_0ma_v when i(vdrain)=5u
set gate_10ma = "$&gate_10ma_v"
set gate_0ma = "$&gate_0ma_v"

* FULL DRIVE
alter vgate dc = 0.1
alter vdrain dc = 1.485
op
let full_drive_ma = i(vdrain)*1000
echo "full_drive_ma = $&full_drive_ma"
alter vdrain dc = 1.5

* 10 MA
alter vgate dc = $gate_10ma
alter @vgate[acmag] = 1
alter @vdrain[acmag] = 0
ac lin 1 1k 1k
let gm_10ma_ms = -real(i(vdrain))*1000
set gm_10ma_ms = "$&gm_10ma_ms"
ac lin 1 1meg 1meg
let cgg_10ma_pf = abs(imag(i(vgate)))/(2*pi*1e6)*1e12
set cgg_10ma_pf = "$&cgg_10ma_pf"
alter @vgate[acmag] = 0
alter @vdrain[acmag] = 1
ac lin 1 1k 1k
let gds_10ma_ms = -real(i(vdrain))*1000
set gds_10ma_ms = "$&gds_10ma_ms"
ac lin 1 1meg 1meg
let cgd_10ma_pf = abs(imag(i(vgate)))/(2*pi*1e6)*1e12
set cgd_10ma_pf = "$&cgd_10ma_pf"
let gm_gds_10ma = $gm_10ma_ms/$gds_10ma_ms
let cgd_share_10ma = $cgd_10ma_pf/$cgg_10ma_pf
echo "gm_10ma_ms = $gm_10ma_ms"
echo "gds_10ma_ms = $gds_10ma_ms"
echo "gm_gds_10ma = $&gm_gds_10ma"
echo "cgg_10ma_pf = $cgg_10ma_pf"
echo "cgd_10ma_pf = $cgd_10ma_pf"
echo "cgd_share_10ma = $&cgd_share_10ma"

* DIVIDER CURRENT ONLY
alter vgate dc = $gate_0ma
alter @vgate[acmag] = 1
alter @vdrain[acmag] = 0
ac lin 1 1meg 1meg
let cgg_0ma_pf = abs(imag(i(vgate)))/(2*pi*1e6)*1e12
set cgg_0ma_pf = "$&cgg_0ma_pf"
alter @vgate[acmag] = 0
alter @vdrain[acmag] = 1
ac lin 1 1meg 1meg
let cgd_0ma_pf = abs(imag(i(vgate)))/(2*pi*1e6)*1e12
set cgd_0ma_pf = "$&cgd_0ma_pf"
echo "cgg_0ma_pf = $cgg_0ma_pf"
echo "cgd_0ma_pf = $cgd_0ma_pf"
.endc
.end
