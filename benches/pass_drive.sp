Gilrest drawn pass array: full drive, and gate capacitance at 10 mA

* Gate and VOUT are driven through 1 Ohm. The VOUT source is trimmed in the control block
* until the node itself sits at 1.485 V, because 130 mA drops 0.13 V across that resistor.
vsrc vin 0 dc {vdd}
vgate gate_drive 0 dc 0.1 ac 0
rgate gate_drive gate 1
vdrain vout_drive 0 dc 1.485 ac 0
rdrain vout vout_drive 1
xpass vin gate vout pass

.control
set num_threads=1

* FULL DRIVE
set vout_set = 1.485
repeat 12
  alter vdrain dc = $vout_set
  op
  let vout_next = $vout_set + 1.485 - v(vout)
  set vout_set = "$&vout_next"
end
let full_drive_ma = i(vdrain)*1000
let vout_v = v(vout)
echo "full_drive_ma = $&full_drive_ma"
echo "vout_full_drive_v = $&vout_v"

* GATE LEVEL FOR 10 MA
* The source sits 10 mV low, so the node is at 1.5 V when 10 mA flows.
alter vdrain dc = 1.49
dc vgate 0 1.95 1m
meas dc gate_10ma_v when i(vdrain)=10m
set gate_10ma = "$&gate_10ma_v"

* CAPACITANCE AT 10 MA
* VOUT's 1 Ohm gives the drain gm x 1 Ohm (about 0.1) of gain, which adds about 0.03 pF
* of Miller charge to the gate figure against a bench that holds VOUT directly.
alter vgate dc = $gate_10ma
alter @vgate[acmag] = 1
alter @vdrain[acmag] = 0
ac lin 1 1meg 1meg
let gate_cap_10ma_pf = abs(imag(i(vgate)))/(2*pi*1e6)*1e12
set gate_cap = "$&gate_cap_10ma_pf"
alter @vgate[acmag] = 0
alter @vdrain[acmag] = 1
ac lin 1 1meg 1meg
let cgd_10ma_pf = abs(imag(i(vgate)))/(2*pi*1e6)*1e12
set cgd = "$&cgd_10ma_pf"
echo "gate_cap_10ma_pf = $gate_cap"
echo "cgd_10ma_pf = $cgd"
.endc
.end
