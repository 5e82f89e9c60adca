.subckt bias vin gnd ibias nb pb pc settle
* Diffusion estimate for every MOS: ad=as=0.29*W, pd=ps=2*(W/nf+0.29)*ceil(nf/2).

* INPUT DIODE
xdiode_n ibias ibias gnd gnd sky130_fd_pr__nfet_01v8 w=2.9 l=2 nf=1 ad=0.84 as=0.84 pd=6.38 ps=6.38 $ 2 uA at the VGS of a 2/1 unit, L 2 for flicker

* NB FILTER
* VIN ripple reaches the diode through the 50 fF across the IBIAS source, worst at 1 MHz after
* filtering. A low-impedance first section and a high-impedance second one give more loss there
* than two equal sections for the same settling time. Each l=100 segment is about 100 kOhm.
xres_n1a ibias n1a gnd sky130_fd_pr__res_high_po_0p35 l=100 $ 400 kOhm first section
xres_n1b n1a n1b gnd sky130_fd_pr__res_high_po_0p35 l=100
xres_n1c n1b n1c gnd sky130_fd_pr__res_high_po_0p35 l=100
xres_n1d n1c nmid gnd sky130_fd_pr__res_high_po_0p35 l=100
xcap_n1 gnd nmid gnd gnd sky130_fd_pr__nfet_01v8 w=48 l=10 nf=4 ad=13.92 as=13.92 pd=49.16 ps=49.16 $ 3 pF at about 6.8 fF/um2
xres_n2a nmid n2a gnd sky130_fd_pr__res_high_po_0p35 l=100 $ 600 kOhm second section
xres_n2b n2a n2b gnd sky130_fd_pr__res_high_po_0p35 l=100
xres_n2c n2b n2c gnd sky130_fd_pr__res_high_po_0p35 l=100
xres_n2d n2c n2d gnd sky130_fd_pr__res_high_po_0p35 l=100
xres_n2e n2d n2e gnd sky130_fd_pr__res_high_po_0p35 l=100
xres_n2f n2e nb gnd sky130_fd_pr__res_high_po_0p35 l=100
xcap_n2 gnd nb gnd gnd sky130_fd_pr__nfet_01v8 w=24 l=10 nf=2 ad=6.96 as=6.96 pd=24.58 ps=24.58 $ 1.5 pF, holds nb against load Cgd

* PB BRANCH
* The sinks take their gate from the input diode, not from nb, so that their drains, which
* follow VIN, cannot couple into the nb line.
xsink_p pdiode ibias gnd gnd sky130_fd_pr__nfet_01v8 w=2.9 l=2 nf=1 ad=0.84 as=0.84 pd=6.38 ps=6.38 $ 2 uA copy of the input
xdiode_p pdiode pdiode vin vin sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA at the pb density of 0.5 uA/um

* PB FILTER
* The pb and pc resistors must be drawn on an nwell tied to VIN. Their parasitic capacitance then
* goes to VIN, and ground cannot pull these lines away from VIN at high frequency.
xres_p1a pdiode p1a vin sky130_fd_pr__res_high_po_0p35 l=100 $ 400 kOhm first section
xres_p1b p1a p1b vin sky130_fd_pr__res_high_po_0p35 l=100
xres_p1c p1b p1c vin sky130_fd_pr__res_high_po_0p35 l=100
xres_p1d p1c pmid vin sky130_fd_pr__res_high_po_0p35 l=100
xcap_p1 vin pmid vin vin sky130_fd_pr__pfet_01v8 w=56 l=10 nf=4 ad=16.24 as=16.24 pd=57.16 ps=57.16 $ 3 pF to VIN at about 5.6 fF/um2
* settle is high until bias-good rises, and shorts the first section meanwhile. Only the second
* section is then left to settle pb, so bias-good lets go of the gate about 5 us after the VIN
* ramp at ss_cold rather than 11 us. The switch's junctions sit on pdiode and pmid, not on pb,
* where a ground capacitance would pass ripple.
xsettle pdiode settle pmid gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kOhm against 400 kOhm
xres_p2a pmid p2a vin sky130_fd_pr__res_high_po_0p35 l=100 $ 600 kOhm second section
xres_p2b p2a p2b vin sky130_fd_pr__res_high_po_0p35 l=100
xres_p2c p2b p2c vin sky130_fd_pr__res_high_po_0p35 l=100
xres_p2d p2c p2d vin sky130_fd_pr__res_high_po_0p35 l=100
xres_p2e p2d p2e vin sky130_fd_pr__res_high_po_0p35 l=100
xres_p2f p2e pb vin sky130_fd_pr__res_high_po_0p35 l=100
xcap_p2 vin pb vin vin sky130_fd_pr__pfet_01v8 w=28 l=10 nf=2 ad=8.12 as=8.12 pd=28.58 ps=28.58 $ 1.5 pF to VIN

* PC BRANCH
* The resistor stands in for the pb source, so the replica cascode source sits 2 uA x 125 kOhm
* below VIN and pc tracks the cascode threshold, body effect included.
xres_drop1 vin cdrop vin sky130_fd_pr__res_high_po_0p35 l=62 $ 125 kOhm in two strips, 0.25 V at 2 uA
xres_drop2 cdrop csource vin sky130_fd_pr__res_high_po_0p35 l=62
xcascode csource cdiode cdiode vin sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L=0.5 cascode at the pb density
xsink_c cdiode ibias gnd gnd sky130_fd_pr__nfet_01v8 w=2.9 l=2 nf=1 ad=0.84 as=0.84 pd=6.38 ps=6.38 $ 2 uA copy of the input

* PC FILTER
xres_c1 cdiode c1 vin sky130_fd_pr__res_high_po_0p35 l=100 $ 400 kOhm, pc only steers a cascode
xres_c2 c1 c2 vin sky130_fd_pr__res_high_po_0p35 l=100
xres_c3 c2 c3 vin sky130_fd_pr__res_high_po_0p35 l=100
xres_c4 c3 pc vin sky130_fd_pr__res_high_po_0p35 l=100
xcap_c vin pc vin vin sky130_fd_pr__pfet_01v8 w=12 l=10 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 0.9 pF to VIN
.ends bias
