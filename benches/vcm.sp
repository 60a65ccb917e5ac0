* vcm: the vcm_ref cell alone, enabled and in power-down

.option method=gear

* feed the cell, power-down asserted at 1 us with 1 ns edges
Vdd vdd 0 dc {vdd}
Vss vss 0 dc 0
Vpdon pd_on 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Vpdoff pd_off 0 pwl(0 0 1u 0 1.001u {vdd})
Xdut vcm pd_on pd_off vdd vss vcm_ref

* load vcm as the port table gives
Cload vcm vss 1p

* The hold's time constant reaches about 3 ms at cold_headroom, so 20 ms
* is seven of them. The slope over the last millisecond tells the runner
* whether the level has settled.
.control
tran 10n 20m 0 20u
meas tran enabled find v(vcm) at=0.9u
meas tran parked find v(vcm) at=20m
meas tran parked_before find v(vcm) at=19m
let vcm_on_v = enabled
let vcm_pd_v = parked
let vcm_pd_slope_mv_ms = (parked - parked_before) * 1e3
print vcm_on_v vcm_pd_v vcm_pd_slope_mv_ms
.endc
.end
