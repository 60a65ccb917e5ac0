bpf_biquad
==========

bpf_biquad is a tunable gm-C bandpass biquad for a 3.3 V rail on IHP SG13G2.
It is the two-integrator loop of four OTAs (G1 to G4) and two grounded
capacitors, C1 on bp and C2 on lp. In the ideal loop with G2 = G4 = G, the
centre frequency is f0 = G/(2 pi sqrt(C1 C2)), Q = (G/G3) sqrt(C1/C2) and
the peak gain is G1/G3, which is 1 in the block. On the extracted block the
units' excess phase lowers the loop's damping, so the peak gain lies above
G1/G3 and Q departs from the ideal value. You set f0 with code0 to code2,
which switch the active unit pairs of every OTA from 2 at code 0 to 9 at
code 7, and f0 scales with that count.

===  ============  ======  ====================
OTA  input (+, -)  output  role
===  ============  ======  ====================
G1   inp, inn      bp      input transconductor
G3   vcm, bp       bp      damping, sets Q
G2   vcm, lp       bp      loop feedback
G4   bp, vcm       lp      loop forward
===  ============  ======  ====================

The code and pd inputs are buffered by hv inverters inside the block. lp is
not a port, and the testbenches probe only the ports.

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
slow changes of the supply alike. Supply ripple near f0 is not rejected.
C1 and C2 are split between vdd and vss, so ripple drives a current into bp
and lp that the loop shapes as it does its input. The specification has no
supply-rejection row, and no testbench drives vdd with AC.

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

Two stretch rows are printed as well and gate nothing. f0_spread
(mismatch.f0_mhz) is sigma(f0)/f0 at code 4 over 40 seeded mismatch runs at
tt, at most 2 %, and noise_in (noise.vn_in_uvrms) is the input-referred
noise from f0/2 to 2 f0 at code 4, at most 250 uVrms.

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
* a constant-gm core of 8 and 32 fingers of 0.15 um by 10 um with an rppd
  resistor, and a core pmos mirror of 14 fingers of 1 um by 8 um;
* tail units of two fingers of 1 um by 8 um, and a tail reference of eight
  such fingers that runs at twice the core current;
* load mirrors of six pmos fingers of 0.5 um by 0.7 um and four nmos
  fingers of 0.5 um by 1.5 um;
* C1 of 8 and C2 of 24 cap_cmim units, their bottom plates split between
  vdd and vss near vcm's 0.6 vdd in even counts (4 of C1's and 14 of
  C2's on vdd), each behind an rppd lead resistor of 2 um by
  9.9 um (1314 ohm at tt) that cancels most of the OTA unit's excess phase,
  and 28 units of vcm decoupling (18 on vdd, 10 on vss).

The bias and mirror lengths are chosen for matching. The sizing code
predicts each device group's part of the spread of f0 under mismatch from
the kit's coefficients, and takes for each group the shortest leaf whose
part is within its share (see Mismatch below).

C1 is smaller than C2 so that Q at code 4 sits near 3 with the port loads on
bp and without them. The sizing takes the OTA unit's extracted lag, input
capacitance and output wiring (`make unit-figures`), and the counts are
those the common-centroid array can draw (see Results on the extracted
cells below).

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
supply current, code 4          105.9 uA
core current (M2)               1.690 uA
tail reference (four units)     3.389 uA
pair side current               0.424 uA
pair side gm                    2.886 uS
pair 2 Id/gm                    0.294 V
pair vgs - vth                  0.258 V
pmos mirror vgs - vth           0.141 V
nmos mirror vgs - vth           0.159 V
tail drain, fixed segment       0.892 V
vcm                             1.975 V
bp                              1.975 V
lp                              1.974 V
vbn                             0.866 V
vbcp                            1.813 V
vbcn                            1.156 V
pair drain                      2.515 V
pair source                     0.899 V
==============================  ==========

Results on the extracted block
------------------------------

signoff/bpf_biquad.toml judges every row on the block's own extraction:
signoff's capacitance extraction of the laid-out top, with each group of
identical parallel fingers written as one device (``make merged``, design
review E3). The RC extraction found no operating point with the
testbenches' shunt (design review E1) and stands open in signoff/pending. The figures are
from the stage biquad of .ci/run on a clean clone of 433eb77, which ended
in SIGNOFF PASS. An earlier `signoff run signoff/bpf_biquad.toml -j 6`,
with the ac and mismatch testbenches on gshunt and KLU in place of rshunt
and Sparse, gave the same figures. f0 and Q are given unloaded and at the full port load
(unloaded / loaded).

==============  ===============  ===============  ===========  ===============  ===========  ==========  ======================
corner          f0 code 0 (MHz)  f0 code 7 (MHz)  Q code 4     idd code 7 (uA)  idd pd (uA)  wake (us)   THD code 0 / 4 / 7 (%)
==============  ===============  ===============  ===========  ===============  ===========  ==========  ======================
tt              1.049 / 0.899    4.687 / 4.012    2.31 / 2.83  146.7            0.0215       3.62        0.16 / 0.28 / 0.30
slow_rc         0.848 / 0.733    3.793 / 3.274    2.23 / 2.70  144.7            0.0109       3.35        0.13 / 0.22 / 0.24
fast_rc         1.330 / 1.128    5.929 / 5.019    2.43 / 3.02  143.1            0.0533       2.87        0.22 / 0.38 / 0.44
hot_current     1.127 / 0.965    5.040 / 4.314    2.35 / 2.89  212.1            0.0622       2.88        0.13 / 0.21 / 0.22
cold_headroom   0.891 / 0.770    3.976 / 3.435    2.19 / 2.65  100.1            0.0007       3.21        0.20 / 0.31 / 0.35
cold_linearity  0.994 / 0.852    4.433 / 3.794    2.31 / 2.83  96.9             0.0028       4.47        0.25 / 0.38 / 0.43
hot_leakage     1.261 / 1.070    5.628 / 4.765    2.67 / 3.33  202.9            0.1677       4.17        0.18 / 0.29 / 0.30
sf_hot          0.856 / 0.739    3.831 / 3.305    2.24 / 2.71  143.5            0.0340       3.12        0.14 / 0.23 / 0.24
fs_cold         1.315 / 1.115    5.864 / 4.962    2.45 / 3.04  143.9            0.0106       3.17        0.22 / 0.38 / 0.43
==============  ===============  ===============  ===========  ===============  ===========  ==========  ======================

Each row's worst figure on the extracted block, beside the schematic's of
the re-size on the extracted cells (Results on the schematic, which
predates the array's ring in the schematic):

=====================  ==================  ===============================  ===============================
row                    limit               extracted block                  schematic
=====================  ==================  ===============================  ===============================
f0_code0               at most 1.5 MHz     1.3295 MHz, fast_rc, met         1.571 MHz, fast_rc, missed
f0_code7               at least 3.0 MHz    3.2738 MHz, slow_rc, met         3.621 MHz, slow_rc, met
q_mid                  2 to 4              2.194 cold_headroom to           1.62 cold_headroom to
                                           3.329 hot_leakage, met           2.32 hot_leakage, missed
idd_top                at most 300 uA      212.1 uA, hot_current, met       212.1 uA, hot_current, met
idd_pd                 at most 2 uA        0.168 uA, hot_leakage, met       0.168 uA, hot_leakage, met
wake_up                at most 5 us        4.468 us, cold_linearity, met    2.69 us, cold_linearity, met
thd                    at most 1 %         0.437 %, fast_rc, met            0.16 %, fast_rc, met
f0_spread (stretch)    at most 2 %         1.76 %, tt, met                  1.54 %, tt, met
noise_in (stretch)     at most 250 uVrms   see Noise                        532 uVrms, tt, missed
area (stretch)         at most 40,000 um2  147,456 um2, missed              not laid out
=====================  ==================  ===============================  ===============================

Every binding row holds on the extracted block, and the two that missed on
the schematic hold with margin: f0 at code 0 by 11 % and Q at code 4 by
0.19 over its floor of 2 and 0.67 under its ceiling of 4. The wake-up and THD rows read worse
extracted than on the schematic, and the wake-up has the least margin,
0.53 us at cold_linearity. The extracted bias starts about 0.6 us later
than its schematic (design review C3), and the wake-up at that corner
carries it.

Results on the schematic
------------------------

The table gives each row of the specification at the nine corners, from
`signoff run signoff/bpf_biquad.toml` on the schematic with the sizes of
the re-size on the extracted cells. f0 and Q are given unloaded and at the
full port load (unloaded / loaded), and the ac testbench prints both under
one name, so both are judged.

==============  ===============  ===============  ===========  ===============  ===========
corner          f0 code 0 (MHz)  f0 code 7 (MHz)  Q code 4     idd code 7 (uA)  idd pd (uA)
==============  ===============  ===============  ===========  ===============  ===========
tt              1.221 / 1.018    5.362 / 4.467    1.66 / 2.14  146.7            0.0213
slow_rc         0.975 / 0.823    4.290 / 3.621    1.64 / 2.08  144.7            0.0106
fast_rc         1.571 / 1.289    6.873 / 5.643    1.68 / 2.22  143.1            0.0532
hot_current     1.312 / 1.093    5.771 / 4.808    1.67 / 2.16  212.1            0.0618
cold_headroom   1.025 / 0.865    4.492 / 3.793    1.62 / 2.06  100.1            0.0004
cold_linearity  1.157 / 0.964    5.066 / 4.222    1.65 / 2.13  96.9             0.0026
hot_leakage     1.491 / 1.223    6.543 / 5.368    1.75 / 2.32  202.9            0.1678
sf_hot          0.984 / 0.830    4.332 / 3.656    1.64 / 2.09  143.5            0.0337
fs_cold         1.553 / 1.275    6.796 / 5.579    1.68 / 2.22  143.9            0.0104
==============  ===============  ===============  ===========  ===============  ===========

In that run two rows missed on the schematic, and both held once the
block was judged on its extraction (Results on the extracted block): Q at
code 4 reads 1.62 (cold_headroom, unloaded) to 2.32 against 2 to 4, and f0
at code 0 reads 1.571 MHz at fast_rc and 1.553 MHz at fs_cold (unloaded)
against 1.5 MHz. f0 at code 7 holds with 3.621 MHz at slow_rc (loaded),
the supply current with 212.1 uA at hot_current and the power-down current
with 0.168 uA at hot_leakage.

The sizes are set on the extracted cells, which are what the block is
built from, and the schematic no longer stands for them. Its OTA unit lags
1.78 degrees at 3 MHz and code 4 against 5.23 extracted, and its inputs
carry 39 fF against 74 fF (see OTA unit layout below). The lead resistors
that cancel the extracted lag overcompensate the schematic's, so its Q
sits about 1.4 times under the extracted Q, and the missing input and
wiring capacitance puts its f0 about 16 % over. The window of the Q row
is a factor of 2, and the spread over corners and loads alone is 1.43 on
the schematic and 1.61 on the extracted cells, so no lead length holds
both. Three attempts, each with C1 8 and C2 24 and run with `signoff sim`
on the ac testbench at the two corners that bound Q:

=====================  ==========================  ===========================
lead resistor          Q code 4, schematic,        Q code 4, extracted cells,
                       cold_headroom, unloaded     hot_leakage, loaded
=====================  ==========================  ===========================
2 um by 9.9 um (kept)  1.62                        3.64
2 um by 7.5 um         1.71                        3.91
2 um by 5.0 um         1.81                        4.23
=====================  ==========================  ===========================

Before the re-size (C1 14, C2 20), the schematic gave 2.65 to 3.65 and the
extracted cells 3.86 to 6.57 (design review H1). f0 alone could be held
on both: about 5 % more capacitance brings the schematic's code 0 under
1.5 MHz and leaves the extracted code 7 at about 3.10 MHz, over the row's
3.0 MHz but under the 3.12 MHz target. With Q missed either way, the sizes
keep the targets on the extracted cells (design review H4). The fault
doubled_bias_mirror was judged by the f0 code 0 row, which missed on the
clean schematic, so it could show nothing there. On the extracted block
the row holds and the fault is caught (Faults).

At tt, codes 0, 4 and 7, the sizing code with the schematic's own OTA
unit (its model's lag, no extracted wiring) predicts the schematic's f0
within 1 % and its Q within 4 %. tests/benches/test_tuning.py prints both
and fails beyond 15 %. With the extracted unit it predicts the extracted
block (see Results on the extracted cells).

Results on the extracted cells
------------------------------

Until the top is laid out, you judge f0 and Q on the block with its cells
extracted. `make cells-extracted` takes the netlists that `signoff extract`
writes for ota_unit, bias, vcm_ref, logic and park (capacitance only),
puts them in place of those subcircuits in a copy of
netlists/bpf_biquad.spice, adds the array's measured wiring and the sizing's
50 fF allowance for the top's routes on bp (80.9 fF in all) and lp
(137.1 fF), and runs the ac testbench at the nine corners. It writes
doc/cells_extracted/table.md, with every code, and values.csv. The table
below is taken from that run. It took 407 s with `-j 6`, and 472 s in a
second run that wrote the same values.

==============  ===============  ===============  ===========  ============
corner          f0 code 0 (MHz)  f0 code 7 (MHz)  Q code 4     Q, any code
==============  ===============  ===============  ===========  ============
tt              1.053 / 0.904    4.675 / 3.994    2.40 / 3.03  2.36 to 3.05
slow_rc         0.852 / 0.736    3.785 / 3.262    2.30 / 2.88  2.25 to 2.95
fast_rc         1.336 / 1.135    5.909 / 4.994    2.53 / 3.27  2.47 to 3.27
hot_current     1.132 / 0.970    5.027 / 4.297    2.44 / 3.10  2.40 to 3.24
cold_headroom   0.895 / 0.774    3.968 / 3.423    2.26 / 2.83  2.19 to 2.88
cold_linearity  0.998 / 0.857    4.420 / 3.777    2.40 / 3.04  2.34 to 3.06
hot_leakage     1.268 / 1.076    5.608 / 4.741    2.80 / 3.64  2.70 to 3.72
sf_hot          0.860 / 0.743    3.823 / 3.293    2.32 / 2.89  2.25 to 3.07
fs_cold         1.321 / 1.121    5.845 / 4.940    2.55 / 3.29  2.47 to 3.29
==============  ===============  ===============  ===========  ============

The figures are unloaded / loaded, and the last column spans both loads
and all eight codes. The targets of the re-size lie inside the rows by the
3 sigma of the last Monte Carlo: f0 at code 0 at most 1.45 MHz, f0 at
code 7 at least 3.12 MHz, Q at code 4 from 2.15 to 3.75, and Q at every
other code at least 2. Every figure is inside them. The worst are f0 at
code 0 of 1.336 MHz at fast_rc, f0 at code 7 of 3.262 MHz at slow_rc
(loaded), Q at code 4 of 2.26 at cold_headroom and 3.64 at hot_leakage
(loaded), and Q at any other code of 2.19 (code 7, cold_headroom) to 3.72
(code 2, hot_leakage, loaded). Q falls slightly from code 2 to code 7,
because the lead resistors cancel more of the unit's lag at the higher
codes.

Before the re-size, the same cells gave Q at code 4 of 3.86 to 6.57 and,
with the array's wiring, f0 at code 7 of 2.990 MHz at slow_rc (design
review H1). The sizing now takes the extracted unit's lag at codes 0, 4
and 7, its input capacitance and output wiring, and the array's wiring per
unit (sizing/data/extracted.csv, written by `make unit-figures`). At tt
and code 4 it predicts f0 2.6 % over the run and Q 1.7 % under it;
tests/sizing/test_extracted.py holds both within 3 % and 5 %.

The run uses capacitance only. The RC netlists of the cells stall the
operating point (design review H2); doc/ci.md gives the attempt. CI does
not run `make cells-extracted` (1068 s on two cores under `taskset -c 4,5` with `JOBS=2`,
while CI ran on two other cores); it checks the committed values through the test above.

Wake-up and distortion
----------------------

The duty-cycle testbench ramps the supply over 20 us with pd high, then
enables the block four times at 1 kHz (0.5 ms on, 0.5 ms off) at codes 0,
7, 4 and 0, and once more at code 0 from the operating point with pd high,
which is the state after an arbitrarily long power-down. Each wake-up gets
a 100 mVpp differential tone at its code's f0 from 1 us before the enable
to 15 us after it. The envelope of bp - vcm is taken as half its
peak-to-peak value over one period, every half period, and its settled
level is the mean over the last three periods of the tone. wake_us is the
time from the start of the enable edge until the envelope enters the 1 dB
band around that level for the last time. An envelope that is outside the
band later than 10 us after the enable reads 10 us, and so does a settled
level more than 0.5 dB from the AC gain at f0 times the tone, which would
mean that the block never woke or that the transient is wrong. The thd
testbench drives 200 mVpp differential at f0 of codes 0, 4 and 7 and takes
the second to fifth harmonic of bp - vcm over six whole periods after
eleven periods of settling. Both run at the full port load.

==============  ==================  ======================
corner          worst wake-up (us)  THD code 0 / 4 / 7 (%)
==============  ==================  ======================
tt              2.30                0.06 / 0.09 / 0.11
slow_rc         2.50                0.05 / 0.07 / 0.09
fast_rc         2.27                0.08 / 0.13 / 0.16
hot_current     1.81                0.04 / 0.07 / 0.08
cold_headroom   2.47                0.07 / 0.10 / 0.13
cold_linearity  2.69                0.08 / 0.13 / 0.16
hot_leakage     2.54                0.07 / 0.09 / 0.10
sf_hot          2.07                0.05 / 0.08 / 0.09
fs_cold         2.35                0.08 / 0.12 / 0.15
==============  ==================  ======================

The figures are those of `signoff run signoff/bpf_biquad.toml` on the
schematic with the sizes of the re-size on the extracted cells. The
longest wake-up is 2.69 us at cold_linearity, the third wake-up of the
cycle (code 4). The wake from the long power-down at code 0 takes up to
2.54 us (hot_leakage). Each holds the 5 us limit. THD is at most 0.16 %
(code 7, at fast_rc and cold_linearity), inside the 0.5 % aim of design
review R8, so the unit pair is not linearised. Both are shorter and lower
than with the sizes before (3.46 us and 0.31 %), because Q on the
schematic now sits near 2; on the extracted cells Q is about 1.4 times
higher, and neither row is run there until the block is extracted.

The settled level that the band is drawn around comes from the transient
itself, and the testbench integrates with the trapezoidal rule at a
time-step tolerance (trtol) of 2.333. At tt and at cold_linearity every
wake-up lies within 1.7 % of the same run at a third of that tolerance,
and over the nine corners the settled level lies 0.004 to 0.045 dB under
the AC level. Before
this, the band was drawn around the AC level and Gear integration damped
the tone by about 0.15 dB, so the wake-ups moved with the time step by up
to 7 % and an envelope that came from above read short (design review B1,
doc/ci.md). The longest wake-up was then 3.49 us at fast_rc. The
testbench runs with an abstol of 0.01 pA, because the code edges in
power-down stopped on a time step too small at fast_rc and fs_cold with
the default (design review B2).

Mismatch
--------

The mismatch testbench (benches/mismatch.sp) runs AC at codes 4, 0 and 7 at
the full port load, with the kit's mismatch models, and prints f0_mhz and
q_code4 at code 4 and f0_code0_mhz and f0_code7_mhz. signoff runs it with
40 fixed seeds at tt for the row f0_spread. You run the same seeds at
another corner with `signoff sim signoff/bpf_biquad.toml mismatch
--samples 40 --corner CORNER --schematic`. The table gives, for each row
that a corner bounds, the mean and 3 sigma over the 40 seeds, the seed
furthest toward the limit and the limit.

==============  ==================  ========  =========  ===============  =============  ======
corner          figure              mean      sigma      mean +- 3 sigma  extreme seed   limit
==============  ==================  ========  =========  ===============  =============  ======
tt              f0 code 4 (MHz)     2.995     1.54 %     2.857 to 3.134                  
tt              Q code 4            2.14      0.041      2.02 to 2.27     2.04           2 to 4
fast_rc         f0 code 0 (MHz)     1.158     2.58 %     up to 1.247      1.255          1.5
slow_rc         f0 code 7 (MHz)     3.235     1.33 %     down to 3.105    3.124          3.0
hot_leakage     Q code 4            3.66      0.077      up to 3.89       3.82           4
==============  ==================  ========  =========  ===============  =============  ======

The tt rows are those of `signoff run signoff/bpf_biquad.toml` with the
sizes of the re-size on the extracted cells. The other rows come from the
command above with the sizes before it (C1 14, C2 20), and were not run
again. At tt no seed leaves the Q row (the lowest reads 2.04), but the
mean sits near its lower edge on the schematic (see Results on the
schematic). With the sizes before, no seed left a limit at any of the four
corners, and the unloaded code 0 at fast_rc, 14 % over the loaded one
(1.329 MHz), reached 1.432 MHz at 3 sigma with the same 2.58 % of sigma. sigma(f0)/f0 at code 4 is 1.99 % at fast_rc, 1.45 % at slow_rc and
1.31 % at hot_leakage. Before the matching re-size the 40 seeds at tt gave
6.14 % and Q from 3.09 to 4.25.

The sizing code predicts 1.45 % at tt (doc/sizing.md), and
tests/benches/test_spread_second_opinion.py runs the 40 seeds and fails
if the two differ by more than a factor of 1.5. The largest parts are the
core devices, the pmos and nmos load mirrors and the core pmos mirror.

Noise
-----

The noise testbench (benches/noise.sp) finds f0 at code 4 at the full port
load and integrates ngspice's input-referred density of bp - vcm over
inp - inn from f0/2 to 2 f0 (vn_in_uvrms, the row noise_in). It prints the
output noise over the same band apart (vn_out_uvrms), and the share of the
noise power of each device group.

==============  ===========  ============  ====  ===========  ===========
corner          vn_in        vn_out        pair  pmos mirror  nmos mirror
                (uVrms)      (uVrms)       (%)   (%)          (%)
==============  ===========  ============  ====  ===========  ===========
tt              532          326           18    55           27
slow_rc         559          343           18    55           26
fast_rc         488          301           18    53           28
hot_current     593          366           17    56           26
cold_headroom   448          273           18    53           28
cold_linearity  457          280           19    53           28
hot_leakage     608          386           17    56           26
sf_hot          558          343           18    55           26
fs_cold         489          301           18    53           28
==============  ===========  ============  ====  ===========  ===========

The figures are those of `signoff run signoff/bpf_biquad.toml` with the
sizes of the re-size on the extracted cells. The row noise_in is missed at
every corner. The attempts below were run with the sizes before it. The pair devices alone give 231 uVrms
at tt, so the six load-mirror devices of every OTA unit may add only 0.17
of the pair's noise power, and even at a sixth of the pair's gm each they
would add 0.5. The sizing code's thermal estimate is 469 uVrms
(doc/sizing.md), under the testbench because it leaves out flicker noise
and the excess noise of the kit's model. Three attempts were made, each a
patch of the schematic in doc/attempts, run with `signoff sim
signoff/bpf_biquad.toml noise --corner CORNER --schematic` (and ac at
hot_leakage for Q):

==============================  ==============  ==============  ===============
attempt                         vn_in at tt     at hot_leakage  Q code 4 at
                                (uVrms)         (uVrms)         hot_leakage
==============================  ==============  ==============  ===============
before the matching re-size     642                             3.75
matching re-size, kept          549             629             3.65
noise_nmos_degeneration.patch   505             581             3.90
noise_pmos_fingers.patch        516             589             3.55
noise_both.patch                469             537             3.77
==============================  ==============  ==============  ===============

A 60 kohm rppd under each nmos load-mirror device cuts that mirror's share
from 27 % to 4 %, but its own noise and the pmos mirror remain, and Q at
hot_leakage rises to 3.90, which leaves no room for 3 sigma of mismatch.
Half the pmos load-mirror fingers raise their 2 Id/gm and cut their gm to
about 0.7 of its value. Both together leave 469 uVrms, so the row stays
unmet and is listed in signoff/pending. Reaching it needs more pair gm, which the supply
budget cannot pay, or load mirrors degenerated by about 0.5 V at code 7,
which the pair's drain headroom at 2.97 V does not allow.

OTA unit layout
---------------

The OTA unit is the first cell of the block that is laid out
(layout/ota_unit.tcl, built by ``make layout``). The picture below is drawn
from its GDS by ``make pictures``.

.. image:: ota_unit.png
   :width: 100%

The unit is two rows, 284.5 um wide and 36.5 um high. The upper row holds
the segmented ABBA pair in its iso ring, flush with the right edge. The
lower row holds, from the left, the 2:1:2:4 tail mirror, the pmos load
mirror of dp, the nmos load mirror and the pmos load mirror of dm, each in
its own ring. The four segment switches stand in the gap between the tail
and the pair, each over the tail's drain strap that it feeds and under the
pair's source strap that it switches. Segment 3's source strap lies past
the tail, so its switch reaches it through a short Metal4 jog. The pair's
straps are 1.40 um apart, with the source strap between each gate and
drain strap.

dp and dm each run straight down in Metal3 from the pair's drain strap to
their load. The dm riser goes on up over the pair to the height of the dp
strap, so that both drains carry the same Metal3 over the same straps. out
is a 16 um Metal4 trunk between the two loads that drive it, and x one of
26 um between the nmos load and the dm load. The bias, code and supply
nets are Metal4 trunks across the whole unit over the lower row, so that
the block can stack units and reach them from either side. Every ring is
tapped onto the vdd or vss trunk.

=====  =========  =============================================
port   layer      place
=====  =========  =============================================
inp    Metal4     stub above the middle of the pair
inn    Metal4     stub below the middle of the pair
out    Metal4     trunk between the dp load and the nmos load
vbn    Metal4     trunk across the unit
vbcp   Metal4     trunk across the unit
vbcn   Metal4     trunk across the unit
pd_on  Metal4     trunk across the unit
en0-2  Metal4     trunks across the unit
vdd    Metal4     trunk across the unit, left end labelled
vss    Metal4     trunk across the unit, left end labelled
=====  =========  =============================================

signoff passes DRC, LVS and extraction of ota_unit against the ota_unit
subcircuit of netlists/bpf_biquad.spice, which holds the dummies of the
cascode rows that are not shorted. Its area is 10,465 um2 against the
plan's 3,500 um2 a unit (ota_unit.area_um2 of `signoff run
signoff/bpf_biquad.toml`), so eight units alone take twice the 40,000 um2
of the area row (design review O4).

The ota bench measures the unit alone, biased by the block's bias
subcircuit, with both inputs and the output held at vcm. The table gives
the extracted unit beside its schematic at tt, and the range over the nine
corners, from `signoff sim signoff/bpf_biquad.toml ota` and the same with
``--schematic``, the stages "ota bench, extracted" and "ota bench,
schematic" of .ci/run.

==================  ==========  ==========  ====================  ====================
figure              tt, ext.    tt, sch.    nine corners, ext.    nine corners, sch.
==================  ==========  ==========  ====================  ====================
gm code 0 (uS)      5.761       5.762       5.024 to 6.721        5.025 to 6.722
gm code 4 (uS)      17.23       17.23       15.03 to 20.10        15.04 to 20.10
gm code 7 (uS)      25.84       25.85       22.54 to 30.11        22.56 to 30.13
lag code 0 (deg)    10.00       3.01        8.41 to 14.22         2.56 to 4.68
lag code 4 (deg)    5.23        1.78        4.48 to 6.14          1.54 to 2.11
lag code 7 (deg)    4.27        1.53        3.65 to 4.95          1.32 to 1.77
gout code 0 (nS)    1.36        1.36        1.17 to 1.79          1.17 to 1.79
gout code 4 (nS)    5.52        5.52        4.84 to 6.55          4.84 to 6.55
gout code 7 (nS)    11.1        11.1        8.51 to 14.2          8.51 to 14.2
cin inp (fF)        74.4        39.0        74.0 to 74.7          38.7 to 39.4
cin inn (fF)        73.6        39.0        73.3 to 74.0          38.7 to 39.4
==================  ==========  ==========  ====================  ====================

The lag is that of gm at 3 MHz against 10 kHz. The highest extracted lag
is at sf_hot at codes 0 and 4 and at slow_rc at code 7, the lowest at
fast_rc. The extraction leaves gm and gout as they were and adds wiring
of 47.2 fF on dp, 45.6 fF on dm, 29.4 fF on x and 18.2 fF on out. That
wiring, 9 to 14 fF on each cascode node and the gate straps of the pair
triple the lag and nearly double each input's capacitance (design review
O1 and O3). Both will move Q at code 4 and f0 once the block is
extracted, and the sizing must take them in. benches/ota_compare.py
holds the extracted gm at code 4 and tt within 5 % of the schematic's
(-0.04 %), and lists as misses the lag against the sizing's poles with
the extracted wiring (5.23 against 4.02 degrees) and against the
schematic's lag plus the wiring's share of those poles (5.23 against 4.48
degrees), since the sizing's model has no cascode-node poles (design
review O2).

Bias, vcm, logic and park layout
--------------------------------

The four small cells of the block are laid out ahead of the top, each by
its own script (layout/bias.tcl, vcm_ref.tcl, logic.tcl and park.tcl,
built by ``make layout``), and signoff passes DRC, LVS and extraction of
each against its subcircuit of netlists/bpf_biquad.spice. The areas are
those of `signoff run signoff/bpf_biquad.toml` (CELL.area_um2), and the
pictures are drawn from the GDS by ``make pictures``.

=======  ==============  =========  ==============================================
cell     size (um)       area um2   contents
=======  ==============  =========  ==============================================
bias     209.7 x 81.8    17,146     core rows, core resistor, tail reference,
                                    cascode bias, start-up and clamps
vcm_ref  82.0 x 52.4     4,297      divider, its two switches, five hold diodes
                                    and 28 decoupling units over them
logic    41.2 x 8.1      336        five hv inverters and three hv nors
park     7.2 x 6.8       49         four park switches on bp and lp
=======  ==============  =========  ==============================================

The four take 21,828 um2 against the plan's 3,000 um2 for all of them.
The bias sets it. Its pmos mirror holds 72 fingers of 1 x 8 um and its
core 40 fingers of 0.15 x 10 um, which the sizing chose for matching
(design review C4).

.. image:: bias.png
   :width: 100%

In bias the core's pmos mirror devices P1, P2, P3 and P4 (16, 16, 32 and 8
fingers) share four identical interdigitated rows, each with both end
dummies in an n ring, so every device is centred in x and in y. Below them
the 32 fingers of M2 lie in two rows about the 8 of M1, so the centroids of
M1 and M2 meet. The core resistor stands at the right of the pmos rows.
The tail reference XREF and XN5 share one row at the top edge, the edge
that faces the OTA units' tails, with the single devices of the cascode
bias, the start-up and the clamps in a p ring on its left and an n-well
ring on its right. The diode drains and the rail sources of the rows are
joined on Metal3 at points mirrored about the cell's axis. In each pmos
row the drain strap of the diode P2 lies outermost, next to vbn's only,
so that it does not run beside ng, which moves the other way at start-up. The end dummies
of the M2 rows have rs on their inner side, so they are in the bias
subcircuit as XMD.

.. image:: vcm_ref.png
   :width: 100%

In vcm_ref the 28 decoupling units form a grid of seven columns and four
rows, between Metal5 and TopMetal1, over the divider, its switches and the
hold. The divider stands at the left edge, and XST, XSB and the five hold
diodes lie along the bottom. Each hold diode sits in its own n-well with
its own n-tap, 2.0 um from the next. The kit asks 1.8 um between wells of
different nets (NW.b1), which the DRC of signoff did not flag at 1.5 um,
so tests/checks/test_vcm_ref.py measures the gaps (design review C5).

.. image:: logic.png
   :width: 100%

logic is one pmos row under an n-tap strip on vdd and one nmos row over a
p-tap strip on vss, tiled from the 0.5 x 0.45 um fingers. The pmos row is
one diffusion of 34 fingers, and each nor's series node is strapped on
Metal2 above it. park holds the four switches in an nmos and a pmos row
with bp and lp at the two ends and vcm in the middle, so both nodes see
the same metal (0.63 fF each in the extraction).

.. image:: park.png
   :width: 40%

The bias and vcm_ref cells are measured alone at the nine corners, on
their extracted netlists and on their schematics, by the benches bias and
vcm (`signoff sim signoff/bpf_biquad.toml bias` and the same with
``--schematic``, the stages "bias bench" and "vcm bench" of .ci/run). The
bias bench loads vbn, vbcp and vbcn with the gates of the eight OTA units
at code 0, and reads the core current from a copy of XREF driven from
vbn, which carries twice the core's current. The start-up time runs from
pd_on rising until that current stays within 1 % of its settled value.
The vcm bench loads vcm with 1 pF. It reads vcm enabled, 4 us after pd
rises, and settled in power-down as the operating point with pd high,
which a 20 ms transient of the schematic matches within 0.3 mV.

====================  ==========  ==========  ====================  ====================
figure                tt, ext.    tt, sch.    nine corners, ext.    nine corners, sch.
====================  ==========  ==========  ====================  ====================
core current (uA)     1.691       1.696       1.083 to 2.493        1.085 to 2.502
vbn (V)               0.8652      0.8656      0.7907 to 0.9591      0.7909 to 0.9598
vbcp (V)              1.8144      1.8131      1.3652 to 2.2854      1.3637 to 2.2843
vbcn (V)              1.1554      1.1562      1.0048 to 1.3507      1.0053 to 1.3520
start-up (us)         3.03        2.43        2.70 to 3.38          2.17 to 2.71
vcm, pd low (V)       1.9760      1.9747      1.7762 to 2.1753      1.7749 to 2.1739
vcm, 4 us in pd (V)   1.9747      1.9741      1.7745 to 2.1754      1.7734 to 2.1752
vcm, pd settled (V)   1.9800      1.9800      1.7820 to 2.1781      1.7820 to 2.1780
====================  ==========  ==========  ====================  ====================

The core current is lowest at cold_linearity and highest at hot_current,
and the start-up is slowest at sf_hot and fastest at fs_cold. benches/bias_compare.py holds the extracted core
current at tt within 3 % of the schematic's (-0.29 %), and lists the
start-up as a miss: the extracted cell starts 0.60 us later at tt and
0.51 to 0.69 us later at every corner, against 0.2 us allowed (design
review C3). benches/vcm_compare.py holds each vcm figure at tt within
10 mV of the schematic's (+1.3 mV enabled, +0.6 mV at 4 us, 0 mV
settled).

Block layout
------------

layout/bpf_biquad.tcl places the cells of the block and draws the wiring
between them, and ``make layout`` writes build/layout/bpf_biquad.gds with
EXTBlock over every rppd. signoff passes DRC and LVS of the top (475
devices and 10 ports) in `signoff run signoff/bpf_biquad.toml`. The
picture is drawn from the GDS by ``make pictures``.

.. image:: bpf_biquad.png
   :width: 50%

From the bottom up, the block holds:

=============  ==========================================================
row            contents
=============  ==========================================================
foot           logic, its pd and code inputs on Metal3 to the bottom edge
bias           bias, its Metal4 trunks under the Metal5 channel
band           vcm_ref, the Metal5 channel, kt_caparray (C1, C2 and the
               vcm ring)
lead strip     the lead resistors of C1 and C2 over their risers, park
               between them
units          eight ota_unit, from the bottom G4a, G2a, G2b, G1, G3, G4b,
               G4c, G2c
=============  ==========================================================

G1 and G3 sit in the middle of the column. The G2 units are at places
2, 3 and 8 and the G4 units at 1, 6 and 7, so the centroid of each group
is within 0.17 of a unit pitch of the column's centre (4.33 and 4.67
against 4.5). Three units of one group cannot share the centre exactly
over the six places left.

The bias, power-down and code nets run in a Metal5 channel of ten buses
(x 85.7 to 121.8 um), which crosses every unit's Metal4 trunks, the bias
trunks and the vcm_ref pins, and ends on the logic outputs. vdd and vss are
3 um buses with three vias at each trunk, and each unit takes at most
about 40 uA at the top code, so the straps run far below their current
limit. bp, lp and vcm are TopMetal2 buses up the column, on the array's own
riser columns. Each unit's inp and inn stubs and its out trunk reach their
buses on TopMetal1, clear of the channel. The buses cross the units'
Metal4 code and pd_on trunks at right angles, and park's pd_on and pd_off
wires pass under the start of the lp bus in the lead strip. In the
capacitance extraction (``make merged``), bp couples 3.7 fF to the code
and pd nets (1.8 fF to en0) and lp 3.6 fF (1.6 fF to en0), against 1.70
and 4.08 pF on the two nodes. Of that, 0.29 fF a unit lies inside the
unit's own out wiring, 1.45 fF on bp and 0.87 fF on lp.

The block measures 288.1 by 511.8 um, 147,456 um2, against the stretch
row's 40,000 um2 (`signoff run signoff/bpf_biquad.toml`,
bpf_biquad.area_um2). The row is missed, and the pair is not shortened for
it.

=========================  ===========  =================  ================
part                       area (um2)   plan's budget      notes
=========================  ===========  =================  ================
eight ota_unit             83,720       29,000             pairs, rings,
                                                           mirrors and tails
kt_caparray                10,441       6,000              with its ring
bias, vcm_ref, logic,      21,828       3,000
park
two leads                  358
wiring and space           31,109       2,000
block                      147,456      40,000
=========================  ===========  =================  ================

Wiring on bp and lp
~~~~~~~~~~~~~~~~~~~

``make top-wiring`` takes the block's capacitance extraction of ``make
merged`` and extracts its ota_unit and park cells, and scripts/net_wiring.py sums the capacitance from each net to every
other net in the block, less what the cells hold of it in their own
extraction. The rest is the top's routes, which the sizing allows 50 fF
on each net for.

===  ==========  ============  ============  =========
net  block (fF)  in the cells  top's routes  allowance
===  ==========  ============  ============  =========
bp   294.80      242.11        52.69         50
lp   231.83      166.22        65.60         50
===  ==========  ============  ============  =========

Both pass the allowance, so sizing/data/top_wiring.csv holds the two
figures and ``make sizing`` takes them in place of 50 fF. The capacitor
counts stay at 8 and 24 units. The sizing's worst f0 at code 7 moves from
3.321 to 3.313 MHz at slow_rc and its worst f0 at code 0 from 1.358 to
1.354 MHz at fs_cold (doc/sizing.md). A hand figure of the bp routes from
Magic's area and fringe capacitance to substrate, the TopMetal2 bus of
332 by 2 um and about 170 um of TopMetal1, gives 37 fF. The extracted
figure is 1.4 times that, the rest being the overlap of the TopMetal1
jogs with the units under them.

Faults
------

signoff/bpf_biquad.toml plants three spec faults, each one patch in
tests/faults to the layout script and the netlist alike, so that signoff
rebuilds the layout and the merged extraction (``make layout merged``),
matches it in LVS and runs the row on the extracted block. In the stage
biquad of .ci/run on a clean clone of 433eb77, each failed its row:

====================  ========  ==============================================
fault                 row       figure with the fault
====================  ========  ==============================================
doubled_bias_mirror   f0_code0  1.8834 MHz at fast_rc, 7 of 18 values over 1.5
removed_startup       wake_up   10 us, the window length, at every corner
pd_gate_tied_on       idd_pd    212.1 uA at hot_current, every corner over 2
====================  ========  ==============================================

Four more faults plant a layout-check case in the top's own cells, each a
patch in tests/faults: a p+ tile cut from the tail ring of ota_unit
(top_ring_gap, named at each of its eight places in the block), one A
finger of the unit's pair moved 40 nm (top_abba_off_centroid), a C1 and a
C2 unit of the array swapped (top_caparray_swap) and the outputs of the
load mirror of dp moved off centre (top_mirror_off_centroid). Each must
make `checks/layout_check.py` on bpf_biquad.gds fail with the line that its
[[fault]] entry gives, and in the same run all seven faults were caught.

Status
------

The block is laid out and passes DRC and LVS, and every binding row holds
at the nine corners on its merged capacitance extraction (Results on the
extracted block). The RC extraction found no operating point with the
testbenches' shunt, and that row stands open (layout:bpf_biquad_rc). The stretch row
f0_spread is met (1.76 %), noise_in is missed (500.7 uVrms at tt on the
extraction) and area is missed (147,456 um2). The extracted bias starts
about 0.6 us later than its schematic, and the wake-up row carries it with
0.53 us of margin. `signoff run signoff/bpf_biquad.toml` ends in SIGNOFF
PASS, and signoff/pending lists the project's open rows.
