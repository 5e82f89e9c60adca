* NMOS-input folded-cascode error amplifier
.subckt ota vin gnd inp inn out nb pb pc

* TAIL AND INPUT PAIR
XMtail tail nb gnd gnd sky130_fd_pr__nfet_01v8 w=12 l=1 nf=6 ad=3.5 as=3.5 pd=6.9 ps=6.9 $ 10 uA for the pair, 2 uA from the cascode bias
XMinp drainn inp tail gnd sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.5 as=2.9 pd=11.2 ps=21.2 $ 10 um2 for offset, gm/ID near 20
XMinn drainp inn tail gnd sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.5 as=2.9 pd=11.2 ps=21.2 $ matched to XMinp

* INPUT CASCODES
* The fold nodes follow VIN. Without these, VIN ripple reaches the VREF pin through the input
* gate-drain capacitance and its 10 kOhm source, and the chain amplifies it onto the gate.
XMcasinn foldn ncas drainn gnd sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 5 uA at 0.5 uA/um
XMcasinp foldp ncas drainp gnd sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ matched to XMcasinn

* CASCODE BIAS
* The cascode gate rides 0.2 V plus one cascode VGS above the tail, so the input pair keeps
* 0.2 V of VDS at every corner whatever the threshold.
XMcasbias ncas pb vin vin sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ 2 uA off pb
XMcasdio ncas ncas shift gnd sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ cascode density
XRshift shift tail gnd sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kOhm, 0.2 V at 2 uA

* FOLDING SOURCES
XMsrcp foldp pb vin vin sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=5.8 as=5.8 pd=12.9 ps=12.9 $ 10 uA, input plus branch
XMsrcn foldn pb vin vin sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=5.8 as=5.8 pd=12.9 ps=12.9 $ matched to XMsrcp

* CASCODES
XMcasp out pc foldp vin sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 5 uA branch
XMcasn dio pc foldn vin sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ matched to XMcasp

* MIRROR LOAD
* The output rests at the mirror's VGS, the level A1's input device expects.
XMdio dio dio gnd gnd sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.6 ps=5.6 $ 5 uA at gm/ID near 12
XMout out dio gnd gnd sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.6 ps=5.6 $ matched to XMdio

* GAIN SETTING
* The output sits at the diode's level when balanced, so this resistor carries no DC current
* and holds the gain near 30 dB, which keeps the whole chain at 36 to 40 dB.
XRgain out dio gnd sky130_fd_pr__res_high_po w=0.35 l=300 $ 300 kOhm
.ends ota
