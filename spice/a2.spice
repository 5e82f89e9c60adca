* Cherry-Hooper stage A2 driving the pass gate
.subckt a2 vin gnd in out nb pb

* TRANSCONDUCTANCE STAGE
* XMgm mirrors A1's diode 1:1, so the current pulled from x is set by a ratio.
XMgm x in gnd gnd sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.7 as=1.7 pd=12.6 ps=12.6 $ equal to A1's diode, 3 to 17 uA

* TRANSIMPEDANCE STAGE
* The PMOS sits on VIN, so the gate is referred to VIN and carries its ripple.
XMp out x vin vin sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.3 as=2.3 pd=16.6 ps=16.6 $ gm/ID near 5, output conductance near 55 uS
XRf out x gnd sky130_fd_pr__res_high_po w=0.35 l=60 $ 60 kOhm, low enough that ground-referred currents at x stay small
XMsink out nb gnd gnd sky130_fd_pr__nfet_01v8 w=12 l=1 nf=6 ad=3.5 as=3.5 pd=7.9 ps=7.9 $ 12 uA off nb
.ends a2
