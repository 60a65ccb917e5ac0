* ota: one OTA unit alone, its small-signal figures per code

* The extracted unit's operating point at slow_rc, code 0, failed gmin and
* source stepping without a shunt on every node, and the transient
* fallback settled in a state with a tenth of the gm. 10 Tohm adds 1e-13 S.
.option rshunt=1e13

* feed the unit, enabled, code bits set in the control block
Vdd vdd 0 dc {vdd}
Vss vss 0 dc 0
Vpdon pd_on 0 dc {vdd}
Vpdoff pd_off 0 dc 0
Ve0 en0 0 dc 0
Ve1 en1 0 dc 0
Ve2 en2 0 dc 0

* hold inputs and output at vcm, the 0.6 vdd of vcm_ref's divider
Vinp inp 0 dc {0.6 * vdd} ac 0
Vinn inn 0 dc {0.6 * vdd} ac 0
Vout out 0 dc {0.6 * vdd} ac 0

* bias from the block's own cell
Xbias vbn vbcp vbcn pd_on pd_off vdd vss bias
Xdut inp inn out vbn vbcp vbcn pd_on en0 en1 en2 vdd vss ota_unit

.control
let supply = @vdd[dc]
foreach code 0 4 7
  * set the code bits, which needs no reset
  let n = $code
  let level0 = supply * (n - 2 * floor(n / 2))
  let level1 = supply * (floor(n / 2) - 2 * floor(n / 4))
  let level2 = supply * floor(n / 4)
  alter ve0 dc = $&level0
  alter ve1 dc = $&level1
  alter ve2 dc = $&level2

  * drive half on each input, the output shorted to vcm
  alter vinp acmag = 0.5
  alter vinp acphase = 0
  alter vinn acmag = 0.5
  alter vinn acphase = 180
  alter vout acmag = 0
  ac dec 50 10k 10Meg

  * take gm at 10 kHz and the lag at 3 MHz against it; i(vout) enters
  * the source's + node, so it is the current that the unit drives into out
  let gm = i(vout) / (v(inp) - v(inn))
  let gm_re = real(gm)
  let gm_phase = cph(gm) * 180 / pi
  meas ac gm_low find gm_re at=10k
  meas ac phase_low find gm_phase at=10k
  meas ac phase_high find gm_phase at=3Meg
  let gm_code{$code}_us = gm_low * 1e6
  let lag_code{$code}_deg = phase_low - phase_high
  print gm_code{$code}_us lag_code{$code}_deg
  destroy all

  * drive the output alone, inputs on vcm
  alter vinp acmag = 0
  alter vinn acmag = 0
  alter vout acmag = 1
  ac dec 50 10k 10Meg
  let into = -real(i(vout))
  meas ac gout_low find into at=10k
  let gout_code{$code}_us = gout_low * 1e6
  print gout_code{$code}_us
  destroy all
end

* drive one input at code 4, the other on vcm
alter ve0 dc = 0
alter ve1 dc = 0
alter ve2 dc = $&supply
alter vout acmag = 0
alter vinn acmag = 0
alter vinn acphase = 0
alter vinp acmag = 1
ac dec 50 10k 10Meg
let cin = -imag(i(vinp)) / (2 * pi * real(frequency))
meas ac cin_inp find cin at=1Meg
let cin_inp_ff = cin_inp * 1e15
print cin_inp_ff
destroy all

alter vinp acmag = 0
alter vinn acmag = 1
ac dec 50 10k 10Meg
let cin = -imag(i(vinn)) / (2 * pi * real(frequency))
meas ac cin_inn find cin at=1Meg
let cin_inn_ff = cin_inn * 1e15
print cin_inn_ff
.endc
.end
