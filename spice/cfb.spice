* C_FB: a MIM plate in series with an inversion-mode MOS capacitor
.subckt cfb top bot gnd

* The MOS capacitor sets about 75 % of the series value. Its oxide capacitance follows the pass
* device's overlap and junction capacitance over corners, where the MIM alone moves 12 % with
* the cap corner and leaves the cancellation no room between 0.9 and 1.
xmim top mid sky130_fd_pr__cap_mim_m3_1 w=25.06 l=25.06 $ 1.3 pF, top plate on the gate
XMmos mid bot mid gnd sky130_fd_pr__nfet_01v8 w=8.72 l=5.6 ad=2.53 as=2.53 pd=18.02 ps=18.02 $ 0.38 pF, gate on an_out near 1 V, channel on mid at 0 V

* MID BIAS
* 2 MOhm to ground puts the series corner near 60 kHz, so 1 MHz loses under 1 %.
XRmid1 mid rmid1 gnd sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kOhm a segment, the drawn model
XRmid2 rmid1 rmid2 gnd sky130_fd_pr__res_high_po_0p35 l=100
XRmid3 rmid2 rmid3 gnd sky130_fd_pr__res_high_po_0p35 l=100
XRmid4 rmid3 rmid4 gnd sky130_fd_pr__res_high_po_0p35 l=100
XRmid5 rmid4 rmid5 gnd sky130_fd_pr__res_high_po_0p35 l=100
XRmid6 rmid5 rmid6 gnd sky130_fd_pr__res_high_po_0p35 l=100
XRmid7 rmid6 rmid7 gnd sky130_fd_pr__res_high_po_0p35 l=100
XRmid8 rmid7 rmid8 gnd sky130_fd_pr__res_high_po_0p35 l=100
XRmid9 rmid8 rmid9 gnd sky130_fd_pr__res_high_po_0p35 l=100
XRmid10 rmid9 rmid10 gnd sky130_fd_pr__res_high_po_0p35 l=100
XRmid11 rmid10 rmid11 gnd sky130_fd_pr__res_high_po_0p35 l=100
XRmid12 rmid11 rmid12 gnd sky130_fd_pr__res_high_po_0p35 l=100
XRmid13 rmid12 rmid13 gnd sky130_fd_pr__res_high_po_0p35 l=100
XRmid14 rmid13 rmid14 gnd sky130_fd_pr__res_high_po_0p35 l=100
XRmid15 rmid14 rmid15 gnd sky130_fd_pr__res_high_po_0p35 l=100
XRmid16 rmid15 rmid16 gnd sky130_fd_pr__res_high_po_0p35 l=100
XRmid17 rmid16 rmid17 gnd sky130_fd_pr__res_high_po_0p35 l=100
XRmid18 rmid17 rmid18 gnd sky130_fd_pr__res_high_po_0p35 l=100
XRmid19 rmid18 rmid19 gnd sky130_fd_pr__res_high_po_0p35 l=100
XRmid20 rmid19 gnd gnd sky130_fd_pr__res_high_po_0p35 l=100
.ends cfb
