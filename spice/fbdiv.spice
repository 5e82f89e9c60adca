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
* 9.8 pF with XRtop puts the zero near 540 kHz. The generator draws at most 30 um a side, so
* six units of 28.47 um stand for one 70 um plate at typical. Top plates on fb, away from the
* bottom plates' substrate capacitance.
XCff1 fb vout sky130_fd_pr__cap_mim_m3_1 w=28.47 l=28.47
XCff2 fb vout sky130_fd_pr__cap_mim_m3_1 w=28.47 l=28.47
XCff3 fb vout sky130_fd_pr__cap_mim_m3_1 w=28.47 l=28.47
XCff4 fb vout sky130_fd_pr__cap_mim_m3_1 w=28.47 l=28.47
XCff5 fb vout sky130_fd_pr__cap_mim_m3_1 w=28.47 l=28.47
XCff6 fb vout sky130_fd_pr__cap_mim_m3_1 w=28.47 l=28.47
.ends fbdiv
