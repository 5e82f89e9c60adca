* Gate pull-up holding the pass device off without bias
.subckt pullup vin gate gnd

* Two 20 um devices in series because the kit's models stop at L 20 um.
XMpu1 mid gnd vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ under 1 uA
XMpu2 gate gnd mid vin sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ under 1 % of A2's conductance
.ends pullup
