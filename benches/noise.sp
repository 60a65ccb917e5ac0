* noise: input-referred noise of bpf_biquad at code 4 from f0/2 to 2 f0

* 10 Tohm on every node, as in the ac bench, for the cold corners
.option rshunt=1e13

* supply, code 4 and power-down
Vdd vdd 0 dc {vdd}
Vc0 c0 0 dc 0
Vc1 c1 0 dc 0
Vc2 c2 0 dc {vdd}
Vpd pd 0 dc 0

* differential drive around the block's own vcm
* inp - inn equals the voltage of Vd, so noise referred to Vd is referred
* to the differential input.
Vd d 0 dc 0 ac 1
Ep inp vcm d 0 0.5
En inn vcm d 0 -0.5

* block at the full port load
Xl vdd 0 inp inn bp vcm c0 c1 c2 pd bpf_biquad
Cbp bp 0 0.5p
Cbv bp vcm 0.1p
Cvc vcm 0 1p

.control
set filetype=ascii

* find f0 in a sweep around the nominal 3 MHz of code 4
let fstart = 3e6 / 3.5
let fstop = 3e6 * 3.5
ac dec 100 $&fstart $&fstop
let h = mag(v(bp) - v(vcm))
meas ac fcoarse max_at h
set fc = "$&fcoarse"
set lo = "$&fstart"
set hi = "$&fstop"
destroy all

* refine it in a finer sweep around the coarse peak
let flow = $fc / 1.03
let fhigh = $fc * 1.03
ac lin 81 $&flow $&fhigh
let h = mag(v(bp) - v(vcm))
meas ac fpeak max_at h
meas ac hpeak max h
set fp = "$&fpeak"
set hp = "$&hpeak"
echo "$fp $hp $fc $lo $hi" > noise_peak
destroy all

* integrate the noise of bp against vcm over the band, for each device too
* A summary every point (the last argument) makes ngspice keep each
* device's own noise, so noise2 holds its integral beside inoise_total.
let nstart = $fp / 2
let nstop = $fp * 2
noise v(bp, vcm) vd lin 400 $&nstart $&nstop 1
setplot noise2
write noise2.raw all
.endc
.end
