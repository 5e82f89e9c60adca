* C_FB: one MIM plate, top plate on the gate
.subckt cfb top bot
xcap top bot sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 0.16 pF, cancellation 0.94 at tt
.ends cfb
