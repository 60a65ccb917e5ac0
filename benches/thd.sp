* thd: distortion of bp for 200 mVpp differential at f0, codes 0, 4 and 7

* 10 Tohm on every node, as in the ac bench, for the cold corners, whose
* operating points took five times as long without it
.option rshunt=1e13

* supply, code and power-down
Vdd vdd 0 dc {vdd}
Vc0 c0 0 dc 0
Vc1 c1 0 dc 0
Vc2 c2 0 dc 0
Vpd pd 0 dc 0

* differential tone around vcm, 100 mV peak; AC and the operating point
* see only its ac and dc values
Vt t 0 dc 0 ac 1 sin(0 0.1 1e6)
Ep inp vcm t 0 0.5
En inn vcm t 0 -0.5

* block at the full port load
Xdut vdd 0 inp inn bp vcm c0 c1 c2 pd bpf_biquad
Cbp bp 0 0.5p
Cbv bp vcm 0.1p
Cvc vcm 0 1p

.control
set wr_singlescale
set wr_vecnames
save v(bp) v(vcm)
let supply = @vdd[dc]
foreach code 0 4 7
  * code bits on the sources, which needs no reset
  let n = $code
  let level0 = supply * (n - 2 * floor(n / 2))
  let level1 = supply * (floor(n / 2) - 2 * floor(n / 4))
  let level2 = supply * floor(n / 4)
  alter vc0 dc = $&level0
  alter vc1 dc = $&level1
  alter vc2 dc = $&level2

  * f0 of the code from a sweep around its nominal value
  let centre = (2 + n) * 0.5e6
  let fstart = centre / 3.5
  let fstop = centre * 3.5
  ac dec 40 $&fstart $&fstop
  let h = mag(v(bp) - v(vcm))
  meas ac fcoarse max_at h
  set fc = "$&fcoarse"
  set lo = "$&fstart"
  set hi = "$&fstop"
  destroy all

  * finer sweep around the coarse peak
  let flow = $fc / 1.06
  let fhigh = $fc * 1.06
  ac lin 41 $&flow $&fhigh
  let h = mag(v(bp) - v(vcm))
  meas ac fpeak max_at h
  meas ac hpeak max h
  set fp = "$&fpeak"
  set hp = "$&hpeak"
  destroy all

  * tone at f0, 11 periods to settle and 6 to read
  alter @vt[sin] = [ 0 0.1 $fp ]
  let period = 1 / $fp
  let tstop = 17 * period
  let tstart = 11 * period
  let tsave = 10.9 * period
  let tmax = period / 40
  tran $&tmax $&tstop $&tsave $&tmax
  let x = v(bp) - v(vcm)
  wrdata thd_code$code x
  echo "$fp $&tstart $&tstop $hp $fc $lo $hi" > thd_tone$code
  destroy all
end
.endc
.end
