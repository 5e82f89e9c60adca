* Common-source gain stage A1 with a diode load
.subckt a1 vin gnd in out nb pb pc

* Input device matches the error amplifier's mirror, so it carries 5 uA when the loop is balanced.
XMin out in gnd gnd sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.6 ps=5.6 $ gm/ID near 12
XMsrc src pb vin vin sky130_fd_pr__pfet_01v8 w=52 l=1 nf=13 ad=15.1 as=15.1 pd=21.5 ps=21.5 $ 26 uA off pb
* Cascoded, because VIN ripple on the diode node reaches the gate multiplied by A2.
XMcas out pc src vin sky130_fd_pr__pfet_01v8 w=52 l=0.5 nf=13 ad=15.1 as=15.1 pd=21.5 ps=21.5 $ same density as the error amplifier's cascodes

* LOAD
XMdio out out gnd gnd sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.7 as=1.7 pd=12.6 ps=12.6 $ 12 to 22 uA, mirrored into A2
.ends a1
