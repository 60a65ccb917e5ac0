bpf_biquad
==========

bpf_biquad is a tunable gm-C bandpass biquad for a 3.3 V rail on IHP SG13G2.
It is the two-integrator loop of four OTAs (G1 to G4) and two grounded
capacitors, C1 on bp and C2 on lp. With C1 = C2 = C and G2 = G4 = G, the
centre frequency is f0 = G/(2 pi C), Q = G/G3 and the peak gain is G1/G3.
You set f0 with code0 to code2, which switch the active unit pairs of every
OTA from 2 at code 0 to 9 at code 7, and f0 scales with that count.

===  ============  ======  ====================
OTA  input (+, -)  output  role
===  ============  ======  ====================
G1   inp, inn      bp      input transconductor
G3   vcm, bp       bp      damping, sets Q
G2   vcm, lp       bp      loop feedback
G4   bp, vcm       lp      loop forward
===  ============  ======  ====================

The code and pd inputs are buffered by hv inverters inside the block. lp is
labelled in the top cell for probing but is not a port.

===================  =========  ==========================================  ==============================
port                 direction  function                                    largest load
===================  =========  ==========================================  ==============================
vdd                  supply     3.3 V +-10 %
vss                  ground     substrate and return
inp, inn             input      differential input around vcm
bp                   output     bandpass output, single-ended around vcm    0.5 pF to vss, 0.1 pF to vcm
vcm                  output     common-mode reference, about 0.6 vdd        1 pF to vss, no DC load
code0, code1, code2  input      f0 code, 3.3 V CMOS levels
pd                   input      power-down, asserted high
===================  =========  ==========================================  ==============================

bp is an unbuffered integrating node, and a load beyond the table moves f0
and Q. C1 and the vcm decoupling are sized with the full load, and every
testbench of the block runs once unloaded and once at full load. You should
read bp against vcm, because both follow supply ripple alike.

Every row below is judged at each of the nine locked corners.

========  ===================  =======================
row       figure               limit
========  ===================  =======================
f0_code0  ac.f0_code0_mhz      at most 1.5 MHz
f0_code7  ac.f0_code7_mhz      at least 3.0 MHz
q_mid     ac.q_code4           2 to 4
idd_top   supply.idd_code7_ua  at most 300 uA
idd_pd    supply.idd_pd_ua     at most 2 uA
wake_up   dutycycle.wake_us    at most 5 us
thd       thd.thd_pct          at most 1 % (200 mVpp)
========  ===================  =======================

Power-down
----------

You assert pd to power the block down. The rules are:

* pd high opens the vcm divider at both ends, the start-up path of the bias
  and every tail switch.
* One buffered net (pd_on, high while the block is enabled) drives every
  power-down switch.
* bp and lp are parked on vcm.
* Every capacitor of the parked set (C1, C2 and the vcm decoupling) is split
  between vdd and vss three parts to two, so the set rises to about 0.6 vdd
  with the supply.
* vcm is held in power-down by a weak MOS divider of about 0.2 uA, so that a
  wake-up after a long power-down starts within 0.1 V of the operating level.

The weak divider is needed because the parked set would otherwise float on
about 10.4 pF and drift toward a rail with leakage over seconds at 85 C.

Sizing
------

The sizes come from the sizing code in sizing/, which you run with
`make sizing`. It writes the SPICE parameters that the netlists use
(netlists/sizes.spice) and a report of the sizes, the bias per corner and
the predicted f0 and Q at every code and corner (doc/sizing.md). The main
choices are:

* a unit pair of two fingers of 0.15 um by 5.0 um per side at about
  0.87 uA of tail current, for 0.30 V of 2 Id/gm at tt;
* a constant-gm core of 8 and 32 pair fingers with an rppd resistor, and
  tail units of two fingers of 0.5 um by 1.0 um;
* C1 of 15 and C2 of 20 cap_cmim units, each behind a short rppd lead
  resistor that cancels the OTA excess phase, and 30 units of vcm
  decoupling.

C1 is smaller than C2 so that Q at code 4 sits near 3 with the port loads on
bp and without them.

Status
------

The sizing is done. Netlists, testbenches and layout come in later issues,
and signoff/pending lists every open row.
