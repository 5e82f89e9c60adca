* Feedback divider with feed-forward capacitor
.subckt fbdiv vout fb gnd

* DIVIDER
* Five equal segments, so the end resistance of each keeps beta at 0.8.
XRtop vout fb gnd sky130_fd_pr__res_high_po w=0.35 l=30 $ 30 kOhm, 10 uA
XRbot1 fb bot1 gnd sky130_fd_pr__res_high_po w=0.35 l=30
XRbot2 bot1 bot2 gnd sky130_fd_pr__res_high_po w=0.35 l=30
XRbot3 bot2 bot3 gnd sky130_fd_pr__res_high_po w=0.35 l=30
XRbot4 bot3 gnd gnd sky130_fd_pr__res_high_po w=0.35 l=30

* FEED-FORWARD
XCff vout fb sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 9.8 pF, zero near 540 kHz with XRtop
.ends fbdiv
