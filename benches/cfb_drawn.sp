C_FB series capacitance at 5 MHz, extracted
* Both ports sit at 1 V through 10 Ohm, bot at the A_N output level.
vbot bot_drive 0 dc 1.0 ac 1
rbot bot_drive bot 10
vtop top_hold 0 dc 1.0 ac 0
rtop top_hold top 10
xdut top bot 0 cfb

.control
set num_threads=1

* DRIVE BOT, THEN TOP
ac lin 1 5meg 5meg
alter vbot acmag=0
alter vtop acmag=1
ac lin 1 5meg 5meg

* BRANCH ADMITTANCES
* Nothing couples top to bot except through mid, so the two runs give the MIM,
* the MOS capacitor and the rest of mid to ground apart.
let omega = 2*pi*ac1.frequency
let top_a = ac1.v(top)
let bot_a = ac1.v(bot)
let mid_a = ac1.v(xdut.mid)
let itop_a = (ac1.v(top_hold) - ac1.v(top))/10
let ibot_a = (ac1.v(bot_drive) - ac1.v(bot))/10
let top_b = ac2.v(top)
let bot_b = ac2.v(bot)
let mid_b = ac2.v(xdut.mid)
let itop_b = (ac2.v(top_hold) - ac2.v(top))/10
let ibot_b = (ac2.v(bot_drive) - ac2.v(bot))/10
let y_mim = (itop_b*top_a - itop_a*top_b)/(mid_a*top_b - mid_b*top_a)
let y_mos = (ibot_b*bot_a - ibot_a*bot_b)/(mid_a*bot_b - mid_b*bot_a)
let y_mid = (y_mim*(top_a - mid_a) + y_mos*(bot_a - mid_a))/mid_a

* FIGURES
* cfb is the transfer capacitance, the top plate current for each volt on bot.
let cfb_ff = 1e15*imag(-itop_a/(bot_a - top_a))/omega
let cfb_mid_ff = 1e15*imag(y_mid)/omega
let cfb_mim_ff = 1e15*imag(y_mim)/omega
let cfb_mos_ff = 1e15*imag(y_mos)/omega
echo "cfb_ff = $&cfb_ff"
echo "cfb_mid_ff = $&cfb_mid_ff"
echo "cfb_mim_ff = $&cfb_mim_ff"
echo "cfb_mos_ff = $&cfb_mos_ff"
.endc
.end
