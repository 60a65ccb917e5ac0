* op: operating point of bpf_biquad at code 4, inputs on vcm, full load

* 10 Tohm on every node, as in the ac bench, for the top plate of the
* array's centre dummy, which has no DC path
.option rshunt=1e13

* supply, code 4, enabled
Vdd vdd 0 dc {vdd}
Vc0 c0 0 dc 0
Vc1 c1 0 dc 0
Vc2 c2 0 dc {vdd}
Vpd pd 0 dc 0

Xdut vdd 0 vcm vcm bp vcm c0 c1 c2 pd bpf_biquad
Cbp bp 0 0.5p
Cbv bp vcm 0.1p
Cvc vcm 0 1p

.control
op
let idd_code4_ua = -vdd#branch * 1e6
let core_ua = @n.xdut.xbias.xm2.nsg13_hv_nmos[ids] * 1e6
let ref_ua = @n.xdut.xbias.xref.nsg13_hv_nmos[ids] * 1e6
let pair_side_ua = @n.xdut.xg1.xpair.xa0.nsg13_hv_nmos[ids] * 1e6 / 2
let pair_gm_us = @n.xdut.xg1.xpair.xa0.nsg13_hv_nmos[gm] * 1e6 / 2
let pair_veff_v = 2 * pair_side_ua / pair_gm_us
let pair_vgt_v = @n.xdut.xg1.xpair.xa0.nsg13_hv_nmos[vgt]
let pmos_mirror_vgt_v = @n.xdut.xg1.xpd.nsg13_hv_pmos[vgt]
let nmos_mirror_vgt_v = @n.xdut.xg1.xnd.nsg13_hv_nmos[vgt]
let tail_vds_v = v(xdut.xg1.xtail.t0)
let v_vcm = v(vcm)
let v_bp = v(bp)
let v_lp = v(xdut.lp)
let v_vbn = v(xdut.vbn)
let v_vbcp = v(xdut.vbcp)
let v_vbcn = v(xdut.vbcn)
let v_pair_drain = v(xdut.xg1.dp)
let v_pair_source = v(xdut.xg1.s0)
print idd_code4_ua core_ua ref_ua pair_side_ua pair_gm_us
print pair_veff_v pair_vgt_v pmos_mirror_vgt_v nmos_mirror_vgt_v tail_vds_v
print v_vcm v_bp v_lp v_vbn v_vbcp v_vbcn v_pair_drain v_pair_source
.endc
.end
