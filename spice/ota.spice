* NMOS-input folded-cascode error amplifier
.subckt ota vin gnd inp inn out nb pb pc
* Diffusion estimate for every MOS: ad=as=0.29*W, pd=ps=2*(W/nf+0.29)*ceil(nf/2).

* TAIL AND INPUT PAIR
* The pair is sized for flicker noise and offset, 500 um2 a side in weak inversion. It puts
* about 1.2 pF on fb, which sets the size of the divider's C_FF.
XMtail tail nb gnd gnd sky130_fd_pr__nfet_01v8 w=12 l=1 nf=6 ad=3.5 as=3.5 pd=6.9 ps=6.9 $ 10 uA for the pair, 2 uA from the cascode bias
XMinp drainn inp tail gnd sky130_fd_pr__nfet_01v8 w=200 l=2.5 nf=20 ad=58 as=58 pd=206 ps=206 $ 0.025 uA/um, weak inversion
XMinn drainp inn tail gnd sky130_fd_pr__nfet_01v8 w=200 l=2.5 nf=20 ad=58 as=58 pd=206 ps=206 $ matched to XMinp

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
XRshift1 shift shift1 gnd sky130_fd_pr__res_high_po_0p35 l=9.13 $ 100 kOhm in all, 0.2 V at 2 uA
XRshift2 shift1 shift2 gnd sky130_fd_pr__res_high_po_0p35 l=9.13
XRshift3 shift2 shift3 gnd sky130_fd_pr__res_high_po_0p35 l=9.13
XRshift4 shift3 shift4 gnd sky130_fd_pr__res_high_po_0p35 l=9.13
XRshift5 shift4 shift5 gnd sky130_fd_pr__res_high_po_0p35 l=9.13
XRshift6 shift5 shift6 gnd sky130_fd_pr__res_high_po_0p35 l=9.13
XRshift7 shift6 shift7 gnd sky130_fd_pr__res_high_po_0p35 l=9.13
XRshift8 shift7 shift8 gnd sky130_fd_pr__res_high_po_0p35 l=9.13
XRshift9 shift8 shift9 gnd sky130_fd_pr__res_high_po_0p35 l=9.13
XRshift10 shift9 tail gnd sky130_fd_pr__res_high_po_0p35 l=9.13
* XMcasbias's drain junction and gate-drain capacitance put VIN ripple on ncas, 125 kOhm above
* the tail, and the input cascodes pass it to the pair's drains. The pair's gate-drain
* capacitance then couples it into VREF's 10 kOhm source but not into fb, which C_FF holds, so
* it reaches eo as a difference.
XCncas gnd ncas gnd gnd sky130_fd_pr__nfet_01v8 w=12 l=10 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ about 0.8 pF, ncas near 1.5 V

* FOLDING SOURCES
* L 3 for area. The longer channel's higher threshold takes 5 times the width of the L 1
* pb diode's density to carry the same current.
XMsrcp foldp pb vin vin sky130_fd_pr__pfet_01v8 w=106 l=3 nf=8 ad=30.7 as=30.7 pd=108.3 ps=108.3 $ 318 um2
XMsrcn foldn pb vin vin sky130_fd_pr__pfet_01v8 w=106 l=3 nf=8 ad=30.7 as=30.7 pd=108.3 ps=108.3 $ matched to XMsrcp
* pb holds the folding sources to VIN at 5 MHz, where the bias line's own filter is far away.
XCpb vin pb vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ about 0.6 pF to VIN

* CASCODES
XMcasp out pc foldp vin sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 5 uA branch
XMcasn dio pc foldn vin sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ matched to XMcasp

* MIRROR LOAD
* The output rests at the mirror's VGS, which must equal that of A1's 2.5/0.5 input device. A
* long nfet has a lower threshold than an L 0.5 one, so at the same VGS it runs at a narrower
* W/L and a lower gm/ID (near 12 against 16), which cuts its flicker twice over. L 8 cut the
* noise further but put the mirror's pole near 10 MHz at ss_cold, where it no longer cancelled
* the fold nodes' common-mode VIN current at 5 MHz, and the gain over the peer fell to 2 dB.
XMdio dio dio gnd gnd sky130_fd_pr__nfet_01v8 w=8 l=5.6 nf=2 ad=2.3 as=2.3 pd=8.6 ps=8.6 $ 45 um2, VGS of A1's input
XMout out dio gnd gnd sky130_fd_pr__nfet_01v8 w=8 l=5.6 nf=2 ad=2.3 as=2.3 pd=8.6 ps=8.6 $ matched to XMdio

* GAIN SETTING
* The output sits at the diode's level when balanced, so this resistor carries no DC current
* and holds the gain near 22 dB, which keeps the whole chain at 36 to 40 dB.
* Both resistors are ten segments of the drawn res_high_po_0p35 model, as laid out. Every
* segment adds about 0.96 kOhm of end contact, so the segments are shorter than a tenth of the
* single 230 and 100 um devices that the gain was set with, and give the same resistance.
XRgain1 out gain1 gnd sky130_fd_pr__res_high_po_0p35 l=22.13 $ 230 kOhm in all
XRgain2 gain1 gain2 gnd sky130_fd_pr__res_high_po_0p35 l=22.13
XRgain3 gain2 gain3 gnd sky130_fd_pr__res_high_po_0p35 l=22.13
XRgain4 gain3 gain4 gnd sky130_fd_pr__res_high_po_0p35 l=22.13
XRgain5 gain4 gain5 gnd sky130_fd_pr__res_high_po_0p35 l=22.13
XRgain6 gain5 gain6 gnd sky130_fd_pr__res_high_po_0p35 l=22.13
XRgain7 gain6 gain7 gnd sky130_fd_pr__res_high_po_0p35 l=22.13
XRgain8 gain7 gain8 gnd sky130_fd_pr__res_high_po_0p35 l=22.13
XRgain9 gain8 gain9 gnd sky130_fd_pr__res_high_po_0p35 l=22.13
XRgain10 gain9 dio gnd sky130_fd_pr__res_high_po_0p35 l=22.13
.ends ota
