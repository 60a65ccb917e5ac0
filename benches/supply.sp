* supply: current at code 7 and in power-down after a transient from code 7

* 10 Tohm on every node, as in the ac deck: with the M2 rows' end
* dummies on rs, the operating point at fs_cold failed every stepping
.option method=gear reltol=1e-5 rshunt=1e13

* supply, code 7 and power-down asserted at 1 us
Vdd vdd 0 dc {vdd}
Vc0 c0 0 dc {vdd}
Vc1 c1 0 dc {vdd}
Vc2 c2 0 dc {vdd}
Vpd pd 0 dc 0 pwl(0 0 1u 0 1.02u {vdd})

* inputs on vcm, full port load
Xdut vdd 0 vcm vcm bp vcm c0 c1 c2 pd bpf_biquad
Cbp bp 0 0.5p
Cbv bp vcm 0.1p
Cvc vcm 0 1p

.control
save vdd#branch v(bp) v(vcm)
op
let idd_code7_ua = -vdd#branch * 1e6
print idd_code7_ua
destroy all

* into power-down, settled over the last 50 us
tran 10n 200u 0 1u
meas tran idd_pd avg vdd#branch from=150u to=200u
let idd_pd_ua = -idd_pd * 1e6
print idd_pd_ua
.endc
.end
