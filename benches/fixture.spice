* Testbench fixture: supply, reference, bias and output network around the IP pins.
* The including deck sets vin_dc, vin_ac, ramp0 (start fraction of VIN, VREF and
* IBIAS), t_ramp and rip_pp (2 MHz triangle on VIN, peak to peak).

* VIN: ideal source, 50 mOhm, 1 nH bond
vsup vsup_a 0 dc {vin_dc} ac {vin_ac} pwl(0 {ramp0*vin_dc} {t_ramp} {vin_dc})
vripple vsup_b vsup_a dc 0 pwl(0 {-rip_pp/2} 250n {rip_pp/2} 500n {-rip_pp/2}) r=0
rvin vsup_b vin_b 50m
lvin vin_b vin 1n

* VREF through 10 kOhm
vrefsrc vref_s 0 dc {vref} pwl(0 {ramp0*vref} {t_ramp} {vref})
rref vref_s vref 10k

* IBIAS: 2 uA sourced into the pin, with 20 MOhm and 50 fF across the source
iibias vin ibias dc {ibias} pwl(0 {ramp0*ibias} {t_ramp} {ibias})
ribias vin ibias 20meg
cibias vin ibias 50f

* VOUT: bond, ESR and the off-chip capacitor
lbond vout vout_b 1n
resr vout_b vout_c 20m
cout vout_c 0 1u

* LOAD
* The bench's iload drives node load through 1 Ohm, and bload draws that many amperes from VOUT.
* The tanh makes the sink fade below 0.1 V, so the solver's stepping cannot pull VOUT far
* negative. At 1.5 V it is an ideal current sink, for AC too.
rload_sense load 0 1
bload vout 0 i = v(load)*tanh(v(vout)/0.05)
