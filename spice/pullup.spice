* Gate pull-up released by bias-good
.subckt pullup vin gate gnd pb settle

* BIAS GOOD
* good rises to VIN once two pb units carry more than the 800 kOhm load takes, which happens
* between a quarter and a half of the nominal bias over corners. Below that the pull-up holds the
* gate at VIN, so the pass device stays off while IBIAS is absent or late. An nfet of L 20 in
* place of the resistors stalled the start-up transient's first time point at ss_cold.
XMgood good pb vin vin sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16 $ two pb units, 4 uA at full bias
XRweak1 good weak1 gnd sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kOhm a segment
XRweak2 weak1 weak2 gnd sky130_fd_pr__res_high_po_0p35 l=100
XRweak3 weak2 weak3 gnd sky130_fd_pr__res_high_po_0p35 l=100
XRweak4 weak3 weak4 gnd sky130_fd_pr__res_high_po_0p35 l=100
XRweak5 weak4 weak5 gnd sky130_fd_pr__res_high_po_0p35 l=100
XRweak6 weak5 weak6 gnd sky130_fd_pr__res_high_po_0p35 l=100
XRweak7 weak6 weak7 gnd sky130_fd_pr__res_high_po_0p35 l=100
XRweak8 weak7 gnd gnd sky130_fd_pr__res_high_po_0p35 l=100

* SETTLE
* settle holds the bias's pb filter short until good rises. The inverter trips low, so the short
* lets go as soon as good begins to rise.
XMsetp settle good vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, no leakage with good near VIN
XMsetn settle good gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PULL-UP
XMpull gate good vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tens of uA with good low, off with good near VIN
.ends pullup
