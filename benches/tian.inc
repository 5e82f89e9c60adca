* TIAN INJECTION AT 0, 1 AND 10 MA
* The including deck breaks the loop with vprobe from probe_in (the amplifying side) to probe_ret
* (the returning side), drives iinj into probe_in, names its load iload, and sets loop_start and
* loop_sign (1 for a negative loop, -1 for a positive one, whose transmission is minus the return
* ratio). Each case writes loop_<case>.txt.
set wr_singlescale
set wr_vecnames
let loads = vector(3)
let loads[0] = 0
let loads[1] = 1m
let loads[2] = 10m
let case = 0
foreach name 0ma 1ma 10ma
  let load = loads[case]
  alter iload dc = $&load

  alter @vprobe[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 20 $loop_start 10g
  let tv = -v(probe_ret)/v(probe_in)
  set voltage_run = $curplot

  alter @vprobe[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 $loop_start 10g
  let iprobe = -i(vprobe)
  let ti = -iprobe/(iprobe + 1)

  let t = $loop_sign*({$voltage_run}.tv*ti - 1)/({$voltage_run}.tv + ti + 2)
  wrdata loop_{$name}.txt t
  let case = case + 1
end
