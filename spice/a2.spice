* Cherry-Hooper stage A2 driving the pass gate
.subckt a2 vin gnd in out nb pb

* TRANSCONDUCTANCE STAGE
* XMgm mirrors A1's diode 1:1, so the current pulled from x is set by a ratio.
XMgm x in gnd gnd sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.7 as=1.7 pd=12.6 ps=12.6 $ equal to A1's diode, 12 to 22 uA

* With XMgm off, this source drives XRf backwards and pulls the gate down to about 0.25 V for start-up.
XMx x pb vin vin sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=5.8 as=5.8 pd=12.9 ps=12.9 $ 10 uA off pb

* TRANSIMPEDANCE STAGE
* The PMOS sits on VIN, so the gate is referred to VIN and carries its ripple.
XMp out x vin vin sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.3 as=2.3 pd=16.6 ps=16.6 $ gm/ID near 5, output conductance near 55 uS
XRf out x gnd sky130_fd_pr__res_high_po w=0.35 l=60 $ 60 kOhm, low enough that ground-referred currents at x stay small
XMsink out nb gnd gnd sky130_fd_pr__nfet_01v8 w=12 l=1 nf=6 ad=3.5 as=3.5 pd=7.9 ps=7.9 $ 12 uA off nb
.ends a2
