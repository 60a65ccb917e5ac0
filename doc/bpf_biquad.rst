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
and Q. C1 and the vcm decoupling are sized with the full load. Every
testbench of the block runs at full load, and the ac testbench runs
unloaded as well. You should read bp against vcm, because both follow
supply ripple alike.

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
  between vdd and vss, as near three parts to two as whole units allow, and
  the set as a whole is 37 units to vdd and 25 to vss, so it rises to about
  0.6 vdd with the supply.
* vcm is held in power-down by a weak divider of five long pmos diodes, so
  that a wake-up after a long power-down starts near the operating level.
  Its current runs in subthreshold and so depends strongly on the corner
  (0.021 uA at tt and 0.167 uA at hot_leakage, both the whole idd_pd of
  the supply testbench).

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
* C1 of 16 and C2 of 18 cap_cmim units, each behind a short rppd lead
  resistor that cancels the OTA excess phase, and 28 units of vcm
  decoupling.

C1 is smaller than C2 so that Q at code 4 sits near 3 with the port loads on
bp and without them.

Schematic
---------

The schematic is netlists/bpf_biquad.spice, one subcircuit per cell, with
the sizes of netlists/sizes.spice written out. It uses sg13_hv_nmos,
sg13_hv_pmos, cap_cmim and rppd only.

===========  ================================================================
subcircuit   contents
===========  ================================================================
ota_pair     the four ABBA segments of the input pair in one row, with an
             end dummy at each end of the row
ota_tail     the 2:1:2:4 tail mirror with its end dummies and segment switches
ota_unit     the symmetric OTA with low-voltage cascode mirrors
bias         constant-gm core with its rppd resistor, start-up, tail
             reference, cascode bias and power-down clamps
logic        hv inverters and NOR gates for pd and code0 to code2, and the
             pd_on net
vcm_ref      the switched rppd divider, the weak pmos hold and the
             decoupling
park         the switches that park bp and lp on vcm
cap_c1       C1 behind its lead resistor
cap_c2       C2 behind its lead resistor
bpf_biquad   the top cell: G1, G3 and three units each of G2 and G4
===========  ================================================================

The input pairs sit in an isolated p-well whose body is the OTA's own vss
tap, so their body terminal is vss in the schematic. The start-up device
injects into the core only while the core sits at zero, through a switch
that pd opens.

Operating point at tt
---------------------

The table gives the operating point at tt, code 4, with the inputs on vcm
and the full port load (`signoff sim signoff/bpf_biquad.toml op --corner tt
--schematic`). The pair figures are those of one side of one unit pair of G1.

==============================  ==========
quantity                        value
==============================  ==========
supply current, code 4          104.3 uA
core current (M2)               1.597 uA
tail reference (two units)      1.635 uA
pair side current               0.425 uA
pair side gm                    2.891 uS
pair 2 Id/gm                    0.294 V
pair vgs - vth                  0.259 V
pmos mirror vgs - vth           0.154 V
nmos mirror vgs - vth           0.106 V
tail drain, fixed segment       0.892 V
vcm                             1.975 V
bp                              1.977 V
lp                              1.971 V
vbn                             0.700 V
vbcp                            1.756 V
vbcn                            1.145 V
pair drain                      2.526 V
pair source                     0.899 V
==============================  ==========

Results on the schematic
------------------------

The table gives each row of the specification at the nine corners, from
`signoff run signoff/bpf_biquad.toml` on the schematic. f0 and Q are given
unloaded and at the full port load (unloaded / loaded), and the ac testbench
prints both under one name, so both are judged.

==============  ===============  ===============  ===========  ===============  ===========
corner          f0 code 0 (MHz)  f0 code 7 (MHz)  Q code 4     idd code 7 (uA)  idd pd (uA)
==============  ===============  ===============  ===========  ===============  ===========
tt              1.025 / 0.921    4.517 / 4.053    2.94 / 3.53  145.1            0.0210
slow_rc         0.791 / 0.718    3.497 / 3.162    2.91 / 3.44  136.0            0.0103
fast_rc         1.386 / 1.233    6.074 / 5.396    2.98 / 3.62  152.7            0.0527
hot_current     1.091 / 0.980    4.817 / 4.321    2.96 / 3.55  206.7            0.0614
cold_headroom   0.825 / 0.749    3.634 / 3.282    2.92 / 3.44  92.5             0.0001
cold_linearity  0.973 / 0.874    4.269 / 3.829    2.95 / 3.54  95.7             0.0023
hot_leakage     1.286 / 1.145    5.612 / 4.982    3.08 / 3.75  208.3            0.1668
sf_hot          0.808 / 0.732    3.567 / 3.227    2.94 / 3.49  137.2            0.0332
fs_cold         1.354 / 1.205    5.923 / 5.260    2.97 / 3.61  150.3            0.0101
==============  ===============  ===============  ===========  ===============  ===========

The worst figures are f0 at code 0 of 1.386 MHz at fast_rc (unloaded), f0 at
code 7 of 3.162 MHz at slow_rc (loaded), Q at code 4 of 3.75 at hot_leakage
(loaded), 208.3 uA at code 7 at hot_leakage and 0.167 uA in power-down at
hot_leakage. Every row holds at every corner.

The design aims of the schematic issue are met for idd_pd (under 1 uA) and
for Q at code 4 at eight corners, and missed by a little for the rest: f0 at
code 0 is 1.386 MHz against an aim of 1.35 MHz, f0 at code 7 3.162 MHz
against 3.3 MHz, Q 3.75 at hot_leakage against 3.7, and idd at code 7
208 uA at hot_leakage against 200 uA. The f0 spread over the corners is too
wide to reach both f0 aims (design review P4), and the capacitor counts
balance the three margins (5.4 % at code 7, 8.2 % at code 0 and 6.6 % on Q).

At tt, codes 0, 4 and 7, the schematic's f0 lies 2 to 3 % under the sizing
code's prediction and its Q 2 to 3 % over it. tests/benches/test_tuning.py
prints both and fails beyond 15 %.

Wake-up and distortion
----------------------

The duty-cycle testbench ramps the supply over 20 us with pd high, then
enables the block four times at 1 kHz (0.5 ms on, 0.5 ms off) at codes 0,
7, 4 and 0, and once more at code 0 from the operating point with pd high,
which is the state after an arbitrarily long power-down. Each wake-up gets
a 100 mVpp differential tone at its code's f0 from 1 us before the enable
to 10 us after it. wake_us is the time from the start of the enable edge
until the envelope of bp - vcm, taken as half its peak-to-peak value over
one period, stays within 1 dB of the AC gain at f0 times the tone. The thd
testbench drives 200 mVpp differential at f0 of codes 0, 4 and 7 and takes
the second to fifth harmonic of bp - vcm over six whole periods after
eleven periods of settling. Both run at the full port load.

==============  ==================  ======================
corner          worst wake-up (us)  THD code 0 / 4 / 7 (%)
==============  ==================  ======================
tt              3.72                0.25 / 0.27 / 0.34
slow_rc         4.35                0.21 / 0.23 / 0.28
fast_rc         1.99                0.33 / 0.35 / 0.45
hot_current     3.33                0.17 / 0.20 / 0.24
cold_headroom   4.15                0.35 / 0.36 / 0.43
cold_linearity  4.06                0.38 / 0.40 / 0.49
hot_leakage     2.12                0.21 / 0.23 / 0.30
sf_hot          4.38                0.21 / 0.24 / 0.29
fs_cold         2.17                0.32 / 0.35 / 0.44
==============  ==================  ======================

The figures are those of `signoff run signoff/bpf_biquad.toml` on the
schematic. The longest wake-up is 4.38 us at sf_hot, the wake from the long
power-down at code 0, and the code 0 wake-ups at slow_rc, cold_headroom,
sf_hot and cold_linearity take 3.9 to 4.4 us. That is close to what linear settling alone needs
(2.21 times 2Q/w0 is 3.4 us at slow_rc), so the 4 us aim of the duty-cycle
issue is missed at cold_headroom, slow_rc, sf_hot and cold_linearity while
the 5 us limit holds. THD is at most 0.49 % at cold_linearity (code 7),
just inside the 0.5 % aim of design review R8, so the unit pair is not
linearised.

Note that the wake-up figures depend on the testbench's time step by a few
percent. The integration damps the tone, so in the transient the settled
envelope lies about 0.15 dB under the AC level that the 1 dB band is drawn
around. At tt the four wake-ups of the cycle read 3 to 7 % longer than with
a time-step tolerance seven times tighter (design review B1, doc/ci.md).

Faults
------

signoff/bpf_biquad.toml plants three faults in copies of the schematic,
each a patch in tests/faults. In the last run each failed its row:

====================  ==================  ============================================
fault                 row                 figure with the fault
====================  ==================  ============================================
doubled_bias_mirror   f0_code0/schematic  1.922 MHz at fast_rc, 7 of 18 values over 1.5
removed_startup       wake_up/schematic   10 us (no wake-up) at every corner
pd_gate_tied_on       idd_pd/schematic    208.3 uA at hot_leakage, every corner over 2
====================  ==================  ============================================

Status
------

The schematic meets every binding row at the nine corners, and the three
netlist faults are caught. The layout comes in later issues, and
signoff/pending lists every open row.
