* PMOS pass device
.subckt pass vin gate vout

* 300 fingers of 10 um at L 0.25: 97 mA at ss_cold with the gate at 0.1 V, gm/gds 18 to 28 at 10 mA.
* L 0.15 gives gm/gds near 5 and pushes the no-load gate above A2's reach at ff_hot.
XMpass vout gate vin vin sky130_fd_pr__pfet_01v8 w=3000 l=0.25 nf=300 ad=435 as=435 pd=3174 ps=3174
.ends pass
