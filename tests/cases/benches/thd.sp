* thd reference: the deck before the cost cuts of doc/ci.md

.param b0=0 b1=0 b2=0 ftone=1e6 amp=0

* supply, code and power-down
Vdd vdd 0 dc {vdd}
Vc0 c0 0 dc {b0*vdd}
Vc1 c1 0 dc {b1*vdd}
Vc2 c2 0 dc {b2*vdd}
Vpd pd 0 dc 0

* differential tone around vcm
Vt t 0 dc 0 ac 1 sin(0 {amp} {ftone})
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
foreach code 0 4 7
  let n = $code
  let bit0 = n - 2 * floor(n / 2)
  let bit1 = floor(n / 2) - 2 * floor(n / 4)
  let bit2 = floor(n / 4)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam amp = 0
  reset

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

  * 100 mV peak at f0, 11 periods to settle and 6 to read
  alterparam ftone = $fp
  alterparam amp = 0.1
  reset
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
