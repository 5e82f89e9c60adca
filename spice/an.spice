* A_N: AC-coupled gm stage into a transimpedance stage with follower feedback (modified Cherry-Hooper)
* Gain = gm(XMin) / (gm + gmbs)(XMfb). Both run at the same current density, so the gain is a
* current ratio divided by the follower's body-effect factor. The output is set by x plus the
* follower's VGS, both referred to ground, so VIN reaches it only through output conductances.
* Diffusion estimate for every MOS: ad=as=0.29*W, pd=ps=2*(W/nf+0.29)*ceil(nf/2).
.subckt an vin gnd nb pb in out fb

* INPUT COUPLING
xcin in g1 sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pF, about 35 times the input gate, so the divider barely moves
* 1 MOhm from the replica's gate puts the high-pass corner near 110 kHz, 6 degrees of lead at 1 MHz.
* res_high_po, because res_xhigh_po can give ngspice a false operating point.
xrb1 g1 rb1 gnd sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kOhm a segment, the drawn model
xrb2 rb1 rb2 gnd sky130_fd_pr__res_high_po_0p35 l=100
xrb3 rb2 rb3 gnd sky130_fd_pr__res_high_po_0p35 l=100
xrb4 rb3 rb4 gnd sky130_fd_pr__res_high_po_0p35 l=100
xrb5 rb4 rb5 gnd sky130_fd_pr__res_high_po_0p35 l=100
xrb6 rb5 rb6 gnd sky130_fd_pr__res_high_po_0p35 l=100
xrb7 rb6 rb7 gnd sky130_fd_pr__res_high_po_0p35 l=100
xrb8 rb7 rb8 gnd sky130_fd_pr__res_high_po_0p35 l=100
xrb9 rb8 rb9 gnd sky130_fd_pr__res_high_po_0p35 l=100
xrb10 rb9 r gnd sky130_fd_pr__res_high_po_0p35 l=100

* REPLICA
* A diode at the input device's density sets its current. Its VDS equals the VGS of XMcs at the
* same density, which is the input device's VDS, so the copy is exact to first order.
xmrsrc r pb vin vin sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA, one pb unit
xmr r r gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA/um, moderate inversion

* TRANSCONDUCTANCE STAGE
xmin1 x g1 gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ six replica units, 12 uA
xmin2 x g1 gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin3 x g1 gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin4 x g1 gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin5 x g1 gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin6 x g1 gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsrc1 x pb vin vin sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 uA, four pb units; the follower carries the other 4 uA
xmsrc2 x pb vin vin sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsrc3 x pb vin vin sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsrc4 x pb vin vin sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TRANSIMPEDANCE STAGE
xmcs1 out x gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twelve replica units, 24 uA, gm near 0.5 mS drives C_FB
xmcs2 out x gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcs3 out x gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcs4 out x gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcs5 out x gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcs6 out x gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcs7 out x gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcs8 out x gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcs9 out x gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcs10 out x gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcs11 out x gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcs12 out x gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload1 out pb vin vin sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 24 uA, twelve pb units
xmload2 out pb vin vin sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmload3 out pb vin vin sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmload4 out pb vin vin sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmload5 out pb vin vin sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmload6 out pb vin vin sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmload7 out pb vin vin sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmload8 out pb vin vin sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmload9 out pb vin vin sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmload10 out pb vin vin sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmload11 out pb vin vin sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmload12 out pb vin vin sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfb1 vin fb x gnd sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two replica units, 4 uA; 6/2 over 1 + gmbs/gm sets the gain
xmfb2 vin fb x gnd sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends an
