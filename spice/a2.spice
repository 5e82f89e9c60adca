* Cherry-Hooper stage A2 driving the pass gate
.subckt a2 vin gnd in out nb pb rf

* TRANSCONDUCTANCE STAGE
XMgm xs in gnd gnd sky130_fd_pr__nfet_01v8 w=3.3 l=1 ad=0.96 as=0.96 pd=7.18 ps=7.18 $ 0.55 of A1's diode, 6 to 13 uA
* XMgm's own output conductance pulls x toward ground, so x lagged VIN by 0.08 at ss_cold and
* the gate carried that share at 5 MHz. The cascode refers x to VIN through XRf alone.
* Under the cascode XMgm loses the extra current that a large VDS gave it, and A2 no longer
* reached the no-load gate level at ff_hot. XMgm is 0.55 of A1's diode for that reason.
XMcas x ncas xs gnd sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=4 ad=3.48 as=3.48 pd=13.2 ps=13.2 $ wide, so its VGS stays low at 13 uA
* A fixed 4 uA into x keeps the gate from resting low while A1 is still starting.
XMx x pb vin vin sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.3 as=2.3 pd=9.2 ps=9.2 $ two pb units, 4 uA

* CASCODE BIAS
* ncas sits 0.3 V above XMcd's VGS, which leaves XMgm 0.3 V of VDS at 13 uA and the cascode
* 0.2 V at ss_cold, where x rests at 0.54 V.
XMcb ncas pb vin vin sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one pb unit, 2 uA
XMcd ncas ncas shift gnd sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one cascode finger
XRsh shift gnd gnd sky130_fd_pr__res_high_po_0p35 l=150 $ 150 kOhm, ten drawn segments of 15 um

* TRANSIMPEDANCE STAGE
* The output conductance is about the output devices' gm through the feedback loop, not 1/RF.
* XRs degenerates them, which holds the gate pole near 2.5 MHz at every corner.
XMp1 out x psrc vin sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units lift the gate to VIN - 0.43 V at no load, ff_hot
XMp2 out x psrc vin sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp3 out x psrc vin sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp4 out x psrc vin sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRs vin psrc vin sky130_fd_pr__res_high_po_0p35 l=1.7 $ 2.7 kOhm with its end contacts
XRf rf x gnd sky130_fd_pr__res_high_po_0p35 l=85 $ 86 kOhm, ten drawn segments of 8.5 um
XMsink out nb gnd gnd sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.3 as=2.3 pd=6.6 ps=6.6 $ about 5.5 uA, L=2 for output resistance
.ends a2
