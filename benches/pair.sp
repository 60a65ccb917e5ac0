* pair: input offset of the ABBA pairs, each segment alone and all on

* gb on vcm and ga on vcm + vid; both drains held at one voltage; each
* segment's source fed by its own tail of 0.865 uA a unit pair, the
* biquad's tail unit at tt; an off segment's tail carries 1 pA, so that
* its source settles where its devices are cut off
Vdd vdd 0 dc {vdd}
Vcm cm 0 dc {0.6 * vdd}
Vid ga cm dc 0

* kt_pair_n
Xn ga cm dan dbn sn0 sn1 sn2 sn3 0 kt_pair_n
Vdan dan 0 dc {0.76 * vdd}
Vdbn dbn 0 dc {0.76 * vdd}
In0 sn0 0 1.73u
In1 sn1 0 0.865u
In2 sn2 0 1.73u
In3 sn3 0 3.46u

* kt_pair_iso, its p-well on vss and its n-well ring on vdd
Xi ga cm dai dbi si0 si1 si2 si3 0 vdd kt_pair_iso
Vdai dai 0 dc {0.76 * vdd}
Vdbi dbi 0 dc {0.76 * vdd}
Ii0 si0 0 1.73u
Ii1 si1 0 0.865u
Ii2 si2 0 1.73u
Ii3 si3 0 3.46u

.control
* offset: vid at which the drain currents are equal, from a sweep of
* +-10 mV in 20 uV steps, in mV, signed as vid = ga - gb; the row's
* figure offset_mv is its magnitude, once a cell and configuration

* all four segments on
dc vid -10m 10m 20u
meas dc vos_n_all when i(vdan)=i(vdbn)
meas dc vos_i_all when i(vdai)=i(vdbi)
let offset_n_all_mv = vos_n_all * 1e3
let magnitude = abs(offset_n_all_mv)
print offset_n_all_mv
echo "offset_mv = $&magnitude"
let offset_i_all_mv = vos_i_all * 1e3
let magnitude = abs(offset_i_all_mv)
print offset_i_all_mv
echo "offset_mv = $&magnitude"

* each segment alone
alter in1 dc = 1p
alter in2 dc = 1p
alter in3 dc = 1p
alter ii1 dc = 1p
alter ii2 dc = 1p
alter ii3 dc = 1p
dc vid -10m 10m 20u
meas dc vos_n_s0 when i(vdan)=i(vdbn)
meas dc vos_i_s0 when i(vdai)=i(vdbi)
let offset_n_s0_mv = vos_n_s0 * 1e3
let magnitude = abs(offset_n_s0_mv)
print offset_n_s0_mv
echo "offset_mv = $&magnitude"
let offset_i_s0_mv = vos_i_s0 * 1e3
let magnitude = abs(offset_i_s0_mv)
print offset_i_s0_mv
echo "offset_mv = $&magnitude"

alter in0 dc = 1p
alter in1 dc = 0.865u
alter ii0 dc = 1p
alter ii1 dc = 0.865u
dc vid -10m 10m 20u
meas dc vos_n_s1 when i(vdan)=i(vdbn)
meas dc vos_i_s1 when i(vdai)=i(vdbi)
let offset_n_s1_mv = vos_n_s1 * 1e3
let magnitude = abs(offset_n_s1_mv)
print offset_n_s1_mv
echo "offset_mv = $&magnitude"
let offset_i_s1_mv = vos_i_s1 * 1e3
let magnitude = abs(offset_i_s1_mv)
print offset_i_s1_mv
echo "offset_mv = $&magnitude"

alter in1 dc = 1p
alter in2 dc = 1.73u
alter ii1 dc = 1p
alter ii2 dc = 1.73u
dc vid -10m 10m 20u
meas dc vos_n_s2 when i(vdan)=i(vdbn)
meas dc vos_i_s2 when i(vdai)=i(vdbi)
let offset_n_s2_mv = vos_n_s2 * 1e3
let magnitude = abs(offset_n_s2_mv)
print offset_n_s2_mv
echo "offset_mv = $&magnitude"
let offset_i_s2_mv = vos_i_s2 * 1e3
let magnitude = abs(offset_i_s2_mv)
print offset_i_s2_mv
echo "offset_mv = $&magnitude"

alter in2 dc = 1p
alter in3 dc = 3.46u
alter ii2 dc = 1p
alter ii3 dc = 3.46u
dc vid -10m 10m 20u
meas dc vos_n_s3 when i(vdan)=i(vdbn)
meas dc vos_i_s3 when i(vdai)=i(vdbi)
let offset_n_s3_mv = vos_n_s3 * 1e3
let magnitude = abs(offset_n_s3_mv)
print offset_n_s3_mv
echo "offset_mv = $&magnitude"
let offset_i_s3_mv = vos_i_s3 * 1e3
let magnitude = abs(offset_i_s3_mv)
print offset_i_s3_mv
echo "offset_mv = $&magnitude"

.endc
.end
