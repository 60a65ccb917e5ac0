* mismatch: f0 and Q of bpf_biquad at codes 4, 0 and 7 for one mismatch sample

* 10 Tohm on every node, as in the ac bench, for the cold corners
.option rshunt=1e13

* supply, code and power-down
Vdd vdd 0 dc {vdd}
Vc0 c0 0 dc 0
Vc1 c1 0 dc 0
Vc2 c2 0 dc 0
Vpd pd 0 dc 0

* differential drive around the block's own vcm
Vd d 0 dc 0 ac 1
Ep inp vcm d 0 0.5
En inn vcm d 0 -0.5

* block at the full port load
Xl vdd 0 inp inn bp vcm c0 c1 c2 pd bpf_biquad
Cbp bp 0 0.5p
Cbv bp vcm 0.1p
Cvc vcm 0 1p

.control
set wr_singlescale
set wr_vecnames
save v(bp) v(vcm)
let supply = @vdd[dc]
foreach code 4 0 7
  * code bits on the sources, which needs no reset
  let n = $code
  let level0 = supply * (n - 2 * floor(n / 2))
  let level1 = supply * (floor(n / 2) - 2 * floor(n / 4))
  let level2 = supply * floor(n / 4)
  alter vc0 dc = $&level0
  alter vc1 dc = $&level1
  alter vc2 dc = $&level2

  * window around the nominal f0 of the code
  * At 100 points a decade the peak and the -3 dB points of an ideal
  * bandpass with Q up to 5 are read within 0.05 %. The 40 a decade of
  * the ac bench leave 0.3 % on Q.
  let centre = (2 + n) * 0.5e6
  let fstart = centre / 3.5
  let fstop = centre * 3.5
  ac dec 100 $&fstart $&fstop
  let h = mag(v(bp) - v(vcm))
  wrdata mismatch_code$code h
  destroy all
end
.endc
.end
