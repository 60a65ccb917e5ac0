* ac: f0 and Q of bpf_biquad at every code, unloaded and at full port load

* The first iteration of every operating point finds a singular matrix.
* At the cold corners the solver then kept a pivot order with ten times
* the fill-in, and each operating point took 13 s instead of 3 s. A
* 10 Tohm shunt on every node prevents both and adds 1e-13 S. KLU, tried
* in its place, failed to converge at cold_headroom.
.option rshunt=1e13

* supply, code and power-down
Vdd vdd 0 dc {vdd}
Vc0 c0 0 dc 0
Vc1 c1 0 dc 0
Vc2 c2 0 dc 0
Vpd pd 0 dc 0

* differential drive around each copy's own vcm
Vd d 0 dc 0 ac 1
Eup inp_u vcm_u d 0 0.5
Eun inn_u vcm_u d 0 -0.5
Elp inp_l vcm_l d 0 0.5
Eln inn_l vcm_l d 0 -0.5

* unloaded copy
Xu vdd 0 inp_u inn_u bp_u vcm_u c0 c1 c2 pd bpf_biquad

* copy at the largest load of the port table
Xl vdd 0 inp_l inn_l bp_l vcm_l c0 c1 c2 pd bpf_biquad
Cbp bp_l 0 0.5p
Cbv bp_l vcm_l 0.1p
Cvc vcm_l 0 1p

.control
set wr_singlescale
set wr_vecnames
save v(bp_u) v(vcm_u) v(bp_l) v(vcm_l)
let supply = @vdd[dc]
foreach code 0 1 2 3 4 5 6 7
  * code bits on the sources, which needs no reset
  let n = $code
  let level0 = supply * (n - 2 * floor(n / 2))
  let level1 = supply * (floor(n / 2) - 2 * floor(n / 4))
  let level2 = supply * floor(n / 4)
  alter vc0 dc = $&level0
  alter vc1 dc = $&level1
  alter vc2 dc = $&level2

  * window around the nominal f0 of the code
  let centre = (2 + n) * 0.5e6
  let fstart = centre / 3.5
  let fstop = centre * 3.5
  ac dec 40 $&fstart $&fstop
  let hu = mag(v(bp_u) - v(vcm_u))
  let hl = mag(v(bp_l) - v(vcm_l))
  wrdata ac_code$code hu hl
  destroy all
end
.endc
.end
