* caparray: capacitance of each capacitor of kt_caparray, wiring included

* one copy of the array per capacitor: that one driven, the others and
* both rails at AC ground, every top plate at vcm
Vdd vdd 0 dc {vdd}
Vtop top 0 dc {0.6 * vdd}

Vbp_a bp_a top dc 0 ac 1
Vlp_a lp_a top dc 0 ac 0
Vvcm_a vcm_a top dc 0 ac 0
Xa bp_a lp_a vcm_a vdd 0 kt_caparray

Vbp_b bp_b top dc 0 ac 0
Vlp_b lp_b top dc 0 ac 1
Vvcm_b vcm_b top dc 0 ac 0
Xb bp_b lp_b vcm_b vdd 0 kt_caparray

Vbp_c bp_c top dc 0 ac 0
Vlp_c lp_c top dc 0 ac 0
Vvcm_c vcm_c top dc 0 ac 1
Xc bp_c lp_c vcm_c vdd 0 kt_caparray

* the centre dummy's top plate has no DC path
.option rshunt=1e12

.control
ac lin 1 1e6 1e6
let w = 2 * pi * real(frequency)

* capacitance of each, from the current its source drives
let c_bp_ff = imag(-i(vbp_a)) / w * 1e15
let c_lp_ff = imag(-i(vlp_b)) / w * 1e15
let c_vcm_ff = imag(-i(vvcm_c)) / w * 1e15

* per unit, against the mean per unit of all; units as the test cell draws them
let n_bp = 8
let n_lp = 24
let n_vcm = 32
let unit_bp_ff = c_bp_ff / n_bp
let unit_lp_ff = c_lp_ff / n_lp
let unit_vcm_ff = c_vcm_ff / n_vcm
let mean_unit_ff = (c_bp_ff + c_lp_ff + c_vcm_ff) / (n_bp + n_lp + n_vcm)
let ratio_dev_bp_pct = (unit_bp_ff / mean_unit_ff - 1) * 100
let ratio_dev_lp_pct = (unit_lp_ff / mean_unit_ff - 1) * 100
let ratio_dev_vcm_pct = (unit_vcm_ff / mean_unit_ff - 1) * 100
let err_bp = abs(ratio_dev_bp_pct)
let err_lp = abs(ratio_dev_lp_pct)
let err_vcm = abs(ratio_dev_vcm_pct)
print c_bp_ff c_lp_ff c_vcm_ff unit_bp_ff unit_lp_ff unit_vcm_ff mean_unit_ff
print ratio_dev_bp_pct ratio_dev_lp_pct ratio_dev_vcm_pct

* the row's figure, once for each capacitor: bp, lp, vcm
echo "ratio_err_pct = $&err_bp"
echo "ratio_err_pct = $&err_lp"
echo "ratio_err_pct = $&err_vcm"
.endc
.end
