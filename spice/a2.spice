* Cherry-Hooper stage A2 driving the pass gate
.subckt a2 vin gnd in out nb pb

* TRANSCONDUCTANCE STAGE
XMgm x in gnd gnd sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.6 ps=6.6 $ half of A1's diode, 6 to 11 uA
* A fixed 4 uA into x keeps the gate from resting low while A1 is still starting.
XMx x pb vin vin sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.3 as=2.3 pd=9.2 ps=9.2 $ two pb units, 4 uA

* TRANSIMPEDANCE STAGE
* The output conductance, about 1/RF, sets the gate pole near 2 to 3 MHz at 10 mA.
XMp out x vin vin sky130_fd_pr__pfet_01v8 w=4 l=1 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide enough to lift the gate to VIN - 0.4 V at no load, ff_hot
XRf out x gnd sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kOhm
XMsink out nb gnd gnd sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.3 as=2.3 pd=6.6 ps=6.6 $ about 5.5 uA, L=2 for output resistance
.ends a2
