* dutycycle: wake-up of bpf_biquad, four at 1 kHz and one after a long power-down

* Many nodes float in power-down, held only by fA of leakage. The power-down
* operating point and the edges into and out of power-down failed to
* converge at the cold and fast corners until every node got a 10 Tohm shunt
* and reltol was tightened. The shunt draws under 1 pA a node. With the
* long-channel bias and tail mirrors, the code edges in power-down at
* fast_rc and fs_cold then stopped on a time step too small until abstol
* went from 1 pA to 0.01 pA.
* Gear integration damped the tone and moved the wake-ups with the time
* step, by up to 5 % at tt between trtol 7 and 2.333. The trapezoidal
* rule at trtol 2.333 holds every wake-up within 2 % of the same run at a
* third of that tolerance.
.option method=trap trtol=2.333 reltol=1e-5 rshunt=1e13 abstol=1e-14

* run selection: AC (both 0), the duty cycle (first 1) or the long power-down (second 1)
.param first=0 second=0 amp=0
.param fa=1e6 fb=1e6 fc=1e6
.param ta=0.5m tb=1.5m tc=2.5m td=3.5m te=2u tone=15u

* supply: ramp over 20 us in the duty cycle, steady otherwise
Vdd vdd 0 dc {(1-first)*vdd} pwl(0 {(1-first)*vdd} 20u {vdd})

* pd: high through the ramp, low for 0.5 ms from each enable; in the long
* power-down run high until te; every edge takes 200 ns
Vpd1 pd pdx dc 0 pwl(0 0 20u {first*vdd} {ta} {first*vdd} {ta+200n} 0
+ {ta+0.5m} 0 {ta+0.5m+200n} {first*vdd} {tb} {first*vdd} {tb+200n} 0
+ {tb+0.5m} 0 {tb+0.5m+200n} {first*vdd} {tc} {first*vdd} {tc+200n} 0
+ {tc+0.5m} 0 {tc+0.5m+200n} {first*vdd} {td} {first*vdd} {td+200n} 0)
Vpd2 pdx 0 dc {second*vdd} pwl(0 {second*vdd} {te} {second*vdd} {te+200n} 0)

* code: 0, 7, 4 and 0, each set 250 us before its enable
Vc0 c0 0 dc 0 pwl(0 0 {tb-250u} 0 {tb-250u+200n} {first*vdd}
+ {tc-250u} {first*vdd} {tc-250u+200n} 0)
Vc1 c1 0 dc 0 pwl(0 0 {tb-250u} 0 {tb-250u+200n} {first*vdd}
+ {tc-250u} {first*vdd} {tc-250u+200n} 0)
Vc2 c2 0 dc 0 pwl(0 0 {tb-250u} 0 {tb-250u+200n} {first*vdd}
+ {td-250u} {first*vdd} {td-250u+200n} 0)

* tone at the f0 of each wake's code, from 1 us before enable to 15 us after,
* fed to the inputs through 1 kohm so the sources see no bare gate; the
* last 5 us give the settled envelope that the wake-up is judged against
Btone t 0 v = {amp} * (
+ {first} * (time > {ta-1u} && time < {ta+tone} ? sin(6.283185307 * {fa} * (time - {ta-1u})) : 0)
+ + {first} * (time > {tb-1u} && time < {tb+tone} ? sin(6.283185307 * {fb} * (time - {tb-1u})) : 0)
+ + {first} * (time > {tc-1u} && time < {tc+tone} ? sin(6.283185307 * {fc} * (time - {tc-1u})) : 0)
+ + {first} * (time > {td-1u} && time < {td+tone} ? sin(6.283185307 * {fa} * (time - {td-1u})) : 0)
+ + {second} * (time > {te-1u} && time < {te+tone} ? sin(6.283185307 * {fa} * (time - {te-1u})) : 0))
Vac t2 t dc 0 ac 1
Ep inpe vcm t2 0 0.5
En inne vcm t2 0 -0.5
Rp inpe inp 1k
Rn inne inn 1k

* breakpoints at the tone edges
Vmark mark 0 pwl(0 0 {ta-1u} 0 {ta+tone} 0 {tb-1u} 0 {tb+tone} 0 {tc-1u} 0
+ {tc+tone} 0 {td-1u} 0 {td+tone} 0)
Rmark mark 0 1k

* block at the full port load
Xdut vdd 0 inp inn bp vcm c0 c1 c2 pd bpf_biquad
Cbp bp 0 0.5p
Cbv bp vcm 0.1p
Cvc vcm 0 1p

.control
set wr_singlescale
set wr_vecnames
save v(bp) v(vcm)

* f0 and peak gain of codes 0, 7 and 4
echo "code f0 gain coarse fstart fstop" > wake_tones
let supply = @vdd[dc]
foreach code 0 7 4
  * code bits on the dc values, which needs no reset
  let n = $code
  let level0 = supply * (n - 2 * floor(n / 2))
  let level1 = supply * (floor(n / 2) - 2 * floor(n / 4))
  let level2 = supply * floor(n / 4)
  alter vc0 dc = $&level0
  alter vc1 dc = $&level1
  alter vc2 dc = $&level2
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
  echo "$code $&fpeak $&hpeak $fc $lo $hi" >> wake_tones
  set f$code = "$&fpeak"
  destroy all
end

* duty cycle from power-up, 50 mV peak differential tone; the reset
* also puts the code sources back on their waveforms
alterparam fa = $f0
alterparam fb = $f7
alterparam fc = $f4
alterparam amp = 0.05
alterparam first = 1
reset
tran 5n 3.5155m 0 2u
let x = v(bp) - v(vcm)
wrdata wake_cycle x
destroy all

* one wake at code 0 from the power-down operating point
alterparam first = 0
alterparam second = 1
reset
tran 5n 17.5u 0 200n
let x = v(bp) - v(vcm)
wrdata wake_long x
.endc
.end
