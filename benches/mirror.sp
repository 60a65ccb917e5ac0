* mirror: each output of the ratioed mirrors against its drawn ratio

* every mirror takes its first drain as its input, diode-connected, and
* every other drain is held at the input's voltage; the input currents
* are those of the biquad's tail units and load mirrors at code 4, tt
Vdd vdd 0 dc {vdd}

* cascode bias as the bias cell makes it: 0.85 uA into a 0.5 x 6 um pmos
* diode and a 0.5 x 8 um nmos diode
XBP vbcp vbcp vdd vdd sg13_hv_pmos w=0.5u l=6u ng=1
Ibp vbcp 0 0.85u
XBN vbcn vbcn 0 0 sg13_hv_nmos w=0.5u l=8u ng=1
Ibn vdd vbcn 0.85u

* kt_mirror_n, 2:1:2:4 nmos tail mirror, 0.87 uA a unit into d0
In0 vdd in_n 1.73u
Xn in_n 0 in_n n1 n2 n3 0 kt_mirror_n
En1 h_n1 0 in_n 0 1
Vn1 h_n1 n1 0
En2 h_n2 0 in_n 0 1
Vn2 h_n2 n2 0
En3 h_n3 0 in_n 0 1
Vn3 h_n3 n3 0

* kt_mirror_p, 1:1 pmos mirror, 2.6 uA out of d0
Ip0 in_p 0 2.6u
Xp in_p vdd in_p p1 vdd kt_mirror_p
Ep1 h_p1 0 in_p 0 1
Vp1 h_p1 p1 0

* kt_mirror_casc_p, the pmos load mirror, 2.6 uA out of dp
Icp in_cp 0 2.6u
Xcp in_cp cp1 cp_dp1 cp_op1 vbcp vdd kt_mirror_casc_p
Ecp1 h_cp1 0 in_cp 0 1
Vcp1 h_cp1 cp1 0

* kt_mirror_casc_n, the nmos load mirror, 2.6 uA into x
Icn vdd in_cn 2.6u
Xcn in_cn cn1 cn_x1 cn_on1 vbcn 0 kt_mirror_casc_n
Ecn1 h_cn1 0 in_cn 0 1
Vcn1 h_cn1 cn1 0

.control
op

* output currents in uA, each flowing the way its input does
let i_n0 = 1.73
let i_n1 = i(vn1) * 1e6
let i_n2 = i(vn2) * 1e6
let i_n3 = i(vn3) * 1e6
let i_p0 = 2.6
let i_p1 = -i(vp1) * 1e6
let i_cp0 = 2.6
let i_cp1 = -i(vcp1) * 1e6
let i_cn0 = 2.6
let i_cn1 = i(vcn1) * 1e6

* signed error of each output against its drawn ratio, in %
let dev_n1 = (i_n1 / i_n0 * 2 / 1 - 1) * 100
let dev_n2 = (i_n2 / i_n0 * 2 / 2 - 1) * 100
let dev_n3 = (i_n3 / i_n0 * 2 / 4 - 1) * 100
let dev_p1 = (i_p1 / i_p0 - 1) * 100
let dev_cp1 = (i_cp1 / i_cp0 - 1) * 100
let dev_cn1 = (i_cn1 / i_cn0 - 1) * 100
let v_in_n = v(in_n)
let v_in_p = v(in_p)
let v_in_cp = v(in_cp)
let v_in_cn = v(in_cn)
let v_cp_dp1 = v(cp_dp1)
let v_cn_x1 = v(cn_x1)
let v_vbcp = v(vbcp)
let v_vbcn = v(vbcn)
print i_n1 i_n2 i_n3 i_p1 i_cp1 i_cn1
print dev_n1 dev_n2 dev_n3 dev_p1 dev_cp1 dev_cn1
print v_in_n v_in_p v_in_cp v_in_cn v_cp_dp1 v_cn_x1 v_vbcp v_vbcn

* each output's error, the magnitude: n d1 d2 d3, p d1, casc_p out,
* casc_n out
let ratio_err_n1_pct = abs(dev_n1)
let ratio_err_n2_pct = abs(dev_n2)
let ratio_err_n3_pct = abs(dev_n3)
let ratio_err_p1_pct = abs(dev_p1)
let ratio_err_cp1_pct = abs(dev_cp1)
let ratio_err_cn1_pct = abs(dev_cn1)
print ratio_err_n1_pct ratio_err_n2_pct ratio_err_n3_pct ratio_err_p1_pct ratio_err_cp1_pct ratio_err_cn1_pct

* the rows' figure, once a run: the worst output
let errs = vector(6)
let errs[0] = ratio_err_n1_pct
let errs[1] = ratio_err_n2_pct
let errs[2] = ratio_err_n3_pct
let errs[3] = ratio_err_p1_pct
let errs[4] = ratio_err_cp1_pct
let errs[5] = ratio_err_cn1_pct
let worst = vecmax(errs)
echo "ratio_err_pct = $&worst"
.endc
.end
