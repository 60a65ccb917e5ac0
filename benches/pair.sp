* pair: input offset of the ABBA pairs, each segment alone and all on

* gb on vcm and ga on vcm + vid; both drains held at one voltage. Each
* cell is placed five times: all four segments on, and each segment alone.
* An on segment's source is fed by its own tail of 0.865 uA a unit pair,
* the biquad's tail unit at tt; an off segment's source is held at the
* drains' voltage, so that its devices carry no current
Vdd vdd 0 dc {vdd}
Vcm cm 0 dc {0.6 * vdd}
Vid ga cm dc 0
Voff off 0 dc {0.76 * vdd}

* kt_pair_n
Xn_all ga cm da_n_all db_n_all s0_n_all s1_n_all s2_n_all s3_n_all 0 kt_pair_n
Vda_n_all da_n_all 0 dc {0.76 * vdd}
Vdb_n_all db_n_all 0 dc {0.76 * vdd}
I0_n_all s0_n_all 0 1.73u
I1_n_all s1_n_all 0 0.865u
I2_n_all s2_n_all 0 1.73u
I3_n_all s3_n_all 0 3.46u
Xn_s0 ga cm da_n_s0 db_n_s0 s0_n_s0 off off off 0 kt_pair_n
Vda_n_s0 da_n_s0 0 dc {0.76 * vdd}
Vdb_n_s0 db_n_s0 0 dc {0.76 * vdd}
I0_n_s0 s0_n_s0 0 1.73u
Xn_s1 ga cm da_n_s1 db_n_s1 off s1_n_s1 off off 0 kt_pair_n
Vda_n_s1 da_n_s1 0 dc {0.76 * vdd}
Vdb_n_s1 db_n_s1 0 dc {0.76 * vdd}
I1_n_s1 s1_n_s1 0 0.865u
Xn_s2 ga cm da_n_s2 db_n_s2 off off s2_n_s2 off 0 kt_pair_n
Vda_n_s2 da_n_s2 0 dc {0.76 * vdd}
Vdb_n_s2 db_n_s2 0 dc {0.76 * vdd}
I2_n_s2 s2_n_s2 0 1.73u
Xn_s3 ga cm da_n_s3 db_n_s3 off off off s3_n_s3 0 kt_pair_n
Vda_n_s3 da_n_s3 0 dc {0.76 * vdd}
Vdb_n_s3 db_n_s3 0 dc {0.76 * vdd}
I3_n_s3 s3_n_s3 0 3.46u

* kt_pair_iso, its p-well on vss and its n-well ring on vdd
Xi_all ga cm da_i_all db_i_all s0_i_all s1_i_all s2_i_all s3_i_all 0 vdd kt_pair_iso
Vda_i_all da_i_all 0 dc {0.76 * vdd}
Vdb_i_all db_i_all 0 dc {0.76 * vdd}
I0_i_all s0_i_all 0 1.73u
I1_i_all s1_i_all 0 0.865u
I2_i_all s2_i_all 0 1.73u
I3_i_all s3_i_all 0 3.46u
Xi_s0 ga cm da_i_s0 db_i_s0 s0_i_s0 off off off 0 vdd kt_pair_iso
Vda_i_s0 da_i_s0 0 dc {0.76 * vdd}
Vdb_i_s0 db_i_s0 0 dc {0.76 * vdd}
I0_i_s0 s0_i_s0 0 1.73u
Xi_s1 ga cm da_i_s1 db_i_s1 off s1_i_s1 off off 0 vdd kt_pair_iso
Vda_i_s1 da_i_s1 0 dc {0.76 * vdd}
Vdb_i_s1 db_i_s1 0 dc {0.76 * vdd}
I1_i_s1 s1_i_s1 0 0.865u
Xi_s2 ga cm da_i_s2 db_i_s2 off off s2_i_s2 off 0 vdd kt_pair_iso
Vda_i_s2 da_i_s2 0 dc {0.76 * vdd}
Vdb_i_s2 db_i_s2 0 dc {0.76 * vdd}
I2_i_s2 s2_i_s2 0 1.73u
Xi_s3 ga cm da_i_s3 db_i_s3 off off off s3_i_s3 0 vdd kt_pair_iso
Vda_i_s3 da_i_s3 0 dc {0.76 * vdd}
Vdb_i_s3 db_i_s3 0 dc {0.76 * vdd}
I3_i_s3 s3_i_s3 0 3.46u

.control
* offset: vid at which the drain currents are equal, from a sweep of
* +-10 mV in 50 uV steps, in mV, signed as vid = ga - gb; the row's
* figure offset_mv is its magnitude, once a cell and configuration
dc vid -10m 10m 50u
meas dc vos_n_all when i(vda_n_all)=i(vdb_n_all)
meas dc vos_n_s0 when i(vda_n_s0)=i(vdb_n_s0)
meas dc vos_n_s1 when i(vda_n_s1)=i(vdb_n_s1)
meas dc vos_n_s2 when i(vda_n_s2)=i(vdb_n_s2)
meas dc vos_n_s3 when i(vda_n_s3)=i(vdb_n_s3)
meas dc vos_i_all when i(vda_i_all)=i(vdb_i_all)
meas dc vos_i_s0 when i(vda_i_s0)=i(vdb_i_s0)
meas dc vos_i_s1 when i(vda_i_s1)=i(vdb_i_s1)
meas dc vos_i_s2 when i(vda_i_s2)=i(vdb_i_s2)
meas dc vos_i_s3 when i(vda_i_s3)=i(vdb_i_s3)
let offset_n_all_mv = vos_n_all * 1e3
let magnitude_n_all = abs(offset_n_all_mv)
print offset_n_all_mv
echo "offset_mv = $&magnitude_n_all"
let offset_n_s0_mv = vos_n_s0 * 1e3
let magnitude_n_s0 = abs(offset_n_s0_mv)
print offset_n_s0_mv
echo "offset_mv = $&magnitude_n_s0"
let offset_n_s1_mv = vos_n_s1 * 1e3
let magnitude_n_s1 = abs(offset_n_s1_mv)
print offset_n_s1_mv
echo "offset_mv = $&magnitude_n_s1"
let offset_n_s2_mv = vos_n_s2 * 1e3
let magnitude_n_s2 = abs(offset_n_s2_mv)
print offset_n_s2_mv
echo "offset_mv = $&magnitude_n_s2"
let offset_n_s3_mv = vos_n_s3 * 1e3
let magnitude_n_s3 = abs(offset_n_s3_mv)
print offset_n_s3_mv
echo "offset_mv = $&magnitude_n_s3"
let offset_i_all_mv = vos_i_all * 1e3
let magnitude_i_all = abs(offset_i_all_mv)
print offset_i_all_mv
echo "offset_mv = $&magnitude_i_all"
let offset_i_s0_mv = vos_i_s0 * 1e3
let magnitude_i_s0 = abs(offset_i_s0_mv)
print offset_i_s0_mv
echo "offset_mv = $&magnitude_i_s0"
let offset_i_s1_mv = vos_i_s1 * 1e3
let magnitude_i_s1 = abs(offset_i_s1_mv)
print offset_i_s1_mv
echo "offset_mv = $&magnitude_i_s1"
let offset_i_s2_mv = vos_i_s2 * 1e3
let magnitude_i_s2 = abs(offset_i_s2_mv)
print offset_i_s2_mv
echo "offset_mv = $&magnitude_i_s2"
let offset_i_s3_mv = vos_i_s3 * 1e3
let magnitude_i_s3 = abs(offset_i_s3_mv)
print offset_i_s3_mv
echo "offset_mv = $&magnitude_i_s3"
.endc
.end
