* Feedback divider with feed-forward capacitor
.subckt fbdiv vout fb gnd

* DIVIDER
XRtop vout fb gnd sky130_fd_pr__res_high_po w=0.35 l=60 $ 60 kOhm, beta 0.8 at 5 uA
XRbot fb gnd gnd sky130_fd_pr__res_high_po w=0.35 l=240 $ 240 kOhm

* FEED-FORWARD
XCff vout fb sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ 2.6 pF, zero near 1 MHz with XRtop
.ends fbdiv
