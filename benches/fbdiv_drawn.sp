Feedback divider ratio and feed-forward capacitor, extracted
* fb is left open for the ratio. A second copy has fb held at its DC level, so the current
* into that source at 1 MHz gives XRtop and C_FF apart.
vout vout 0 dc 1.5 ac 0
xdut vout fb 0 fbdiv

vout_hold vout_hold 0 dc 1.5 ac 1
vfb_hold fb_hold 0 dc 1.2 ac 0
xhold vout_hold fb_hold 0 fbdiv

.control
set num_threads=1

* RATIO
op
let ratio = v(fb)/v(vout)
echo "ratio = $&ratio"

* TOP RESISTOR, C_FF AND ITS ZERO
ac lin 1 1meg 1meg
let omega = 2*pi*frequency
let y_top = i(vfb_hold)
let rtop_kohm = 1e-3/real(y_top)
let cff_pf = 1e12*imag(y_top)/omega
let zero_khz = 1e-3*real(y_top)/(2*pi*imag(y_top)/omega)
echo "rtop_kohm = $&rtop_kohm"
echo "cff_pf = $&cff_pf"
echo "zero_khz = $&zero_khz"
.endc
.end
