* bias: the bias cell alone, its outputs and its start-up

* Take gear integration, because trapezoidal ringing on vbn of a few uV
* shows as 2 % jitter in the copy's current and hides the 1 % band.
.option method=gear

* feed the cell, power-down released at 0.2 us with 1 ns edges
Vdd vdd 0 dc {vdd}
Vss vss 0 dc 0
Vpdon pd_on 0 pwl(0 0 0.2u 0 0.201u {vdd})
Vpdoff pd_off 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
Xdut vbn vbcp vbcn pd_on pd_off vdd vss bias

* Load every output with the gates of the eight OTA units at code 0, the
* code of the wake-up row. Each load device is the units' own device type
* and length, with the units' widths summed, and its source and drain are
* held at the unit's enabled levels at tt.

* load vbn with the tail mirrors, segment 0 conducting and 1 to 3 open
Vtail tail 0 dc 0.9
Xtail_on tail vbn vss vss sg13_hv_nmos w=32u l=8u ng=32
Xtail_off vss vbn vss vss sg13_hv_nmos w=112u l=8u ng=112

* load vbcp with the pmos cascodes, half of them draining into the diodes
Vpsource psource 0 dc {vdd - 0.55}
Vpdiode pdiode 0 dc {vdd - 0.69}
Vout out 0 dc {0.6 * vdd}
Xpcascode_diode pdiode vbcp psource vdd sg13_hv_pmos w=48u l=0.7u ng=96
Xpcascode_out out vbcp psource vdd sg13_hv_pmos w=48u l=0.7u ng=96

* load vbcn with the nmos cascodes, one on the diode and one on out
Vnsource nsource 0 dc 0.38
Vndiode ndiode 0 dc 0.67
Xncascode_diode ndiode vbcn nsource vss sg13_hv_nmos w=16u l=1.5u ng=32
Xncascode_out out vbcn nsource vss sg13_hv_nmos w=16u l=1.5u ng=32

* Copy the tail reference (XREF, 8 um by 8 um) with its gate and drain on
* buffered copies of vbn, so it loads nothing. Its current is that of the
* pmos mirror's 32 um branch, twice the core's 16 um branch.
Egate copy_gate 0 vbn 0 1
Edrain copy_drain 0 vbn 0 1
Xcopy copy_drain copy_gate vss vss sg13_hv_nmos w=8u l=8u ng=8

.control
let supply = @vdd[dc]
let half = supply / 2
tran 1n 10u 0 10n

* take the settled figures over the last microsecond
let core = -i(edrain) / 2
meas tran core_final avg core from=9u to=10u
meas tran vbn_v avg v(vbn) from=9u to=10u
meas tran vbcp_v avg v(vbcp) from=9u to=10u
meas tran vbcn_v avg v(vbcn) from=9u to=10u
let core_ua = core_final * 1e6

* time the last entry into 1 % of the settled core current
let deviation = abs(core / core_final - 1)
meas tran released when v(pd_on)=$&half rise=1
meas tran settled when deviation=0.01 cross=last
let startup_us = (settled - released) * 1e6
print core_ua vbn_v vbcp_v vbcn_v startup_us
.endc
.end
