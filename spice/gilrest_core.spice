* Gilrest core with its loop-break pairs brought out
.subckt gilrest_core vin vout vref ibias gnd fb_div fb_amp gate an_in cfb_top a2_rf an_out an_fb

* BIAS
xbias vin gnd ibias nb pb pc bias

* MAIN LOOP
xota vin gnd vref fb_amp eo nb pb pc ota
xa1 vin gnd eo a1o nb pb pc a1
xa2 vin gnd a1o gate nb pb a2_rf a2
xpass vin gate vout pass
xpullup vin gate gnd pb pullup
xfbdiv vout fb_div gnd fbdiv

* NEGATIVE CAPACITANCE
xan vin gnd nb pb an_in an_out an_fb an
xcfb cfb_top an_out gnd cfb

* ESTIMATED WIRE LOADS
* A_N, C_FB, A2 and the pass array bring their own wiring from extraction. cw_gate stands for the
* route between them, about 100 um on metal3.
cw_gate gate gnd 15f
cw_eo eo gnd 5f
cw_a1o a1o gnd 5f
cw_fb fb_div gnd 10f
cw_vout vout gnd 200f
.ends gilrest_core
