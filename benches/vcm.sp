* vcm: the vcm_ref cell alone, enabled and in power-down

.option method=gear

* feed the cell, power-down asserted at 1 us with 1 ns edges; the dc
* values hold the cell in power-down for the operating point
Vdd vdd 0 dc {vdd}
Vss vss 0 dc 0
Vpdon pd_on 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Vpdoff pd_off 0 dc {vdd} pwl(0 0 1u 0 1.001u {vdd})
Xdut vcm pd_on pd_off vdd vss vcm_ref

* load vcm as the port table gives
Cload vcm vss 1p

* The hold's time constant reaches about 3 ms at cold_headroom, longer
* than an extracted transient can run in CI, so the settled power-down
* level is the operating point with pd high. The transient gives the
* enabled level and the step 4 us into power-down.
.control
op
let parked = v(vcm)
set parked_v = $&parked
tran 1n 5u 0 10n
meas tran enabled find v(vcm) at=0.9u
meas tran stepped find v(vcm) at=5u
let vcm_on_v = enabled
let vcm_step_v = stepped
let vcm_pd_v = $parked_v
print vcm_on_v vcm_pd_v vcm_step_v
.endc
.end
