* C_FB: one MIM plate, top plate on the gate
.subckt cfb top bot
xcap top bot sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ 0.18 pF
.ends cfb
