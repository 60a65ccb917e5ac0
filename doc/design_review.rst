Design review
=============

The table lists the cases found by the design review of the plan (R1 to R9),
by the second review of the plan, filed as project issue 5 (S1 and S2), and
by the sizing of the biquad from the kit's device data (P1 to P4), by
the layout review of the first khotile cells (L1), by the study of the
testbenches' cost in CI (B1), by the probes of the landed schematic for
mismatch and noise (M1, N1, T1 to T5), by the re-size for matching
(W1 and B2), by drawing the leaves, the capacitor array and the
resistor strings (K1 to K3), by the cascode mirror, the mirror and pair
benches and the layout check's cases (K4 to K8), by the review after the
library's sign-off (F1 and F2), by the tests of the fix of F2 (K9),
by the layout and extraction of the OTA unit (O1 to O6), by the
layout of the bias, vcm, logic and park cells (C1 to C7), by the
review after the extracted cells (H1 to H3), by the re-size that
followed it (H4), by the layout and extraction of the block (E1 to E7)
and by a check of the block's guide against its extraction (D1).
Each row gives the fix now in the design and the testbench or run that covers
it, and the severity is as the reviewers graded it. B1, W1 and B2 were graded
here, and so were K1 to K9, O1 to O6 and C1 to C7. The severities of H1 to H3 are the reviewers', and H4, E1 to E7 and D1 were graded here. Unless a row says otherwise, its figures come from one
`signoff run signoff/bpf_biquad.toml` on the schematic with the sizes of
the matching re-size (M1) and the wake-up measurement of the fix of B1.

.. list-table::
   :header-rows: 1
   :widths: 38 8 30 24

   * - case
     - severity
     - fix or reason for none
     - covered by
   * - **R1.** G3, G2 and G4 couple about half of each pair's Cgs from bp and
       lp onto vcm (96 fF from bp and 72 fF from lp at code 4). On a bare
       40 kohm divider Q at code 4 reaches 4.8, and from 79 kohm up the code 7
       poles move into the right half-plane.
     - high
     - About 5 pF of decoupling on vcm and a divider of about 15 uA.
     - q_code4 of the ac testbench at all nine corners, both unloaded and
       with 0.1 pF from bp to vcm: 2.65 to 3.65 with 28 units of
       decoupling, the highest at hot_leakage (q_mid/schematic of
       `signoff run signoff/bpf_biquad.toml`). The code 7 wake-up of the
       duty-cycle testbench, which cannot settle while the loop oscillates,
       settles in 1.46 to 1.79 us at every corner, bias start included.
   * - **R2.** Power-down holds the bias core at zero, which is the very state
       in which the start-up device injects. At hot_leakage a weak start-up
       fed 3 to 64 uA into the power-down clamp, against the 2 uA limit.
     - high
     - Power-down also opens the start-up path.
     - idd_pd_ua of the supply testbench after a transient into power-down
       from code 7: 0.167 uA at hot_leakage, the highest of the nine corners
       (idd_pd/schematic of `signoff run signoff/bpf_biquad.toml`).
   * - **R3.** The divider is opened at both ends, so one switch tied on
       leaves the other open and adds no current, and a tail switch tied on
       still has its mirror gate pulled off. The named fault "power-down gate
       tied on" could never fail idd_pd and would fail sign-off on every
       landing.
     - high
     - One buffered net (pd_on) drives every power-down switch, and the fault
       ties the output of that buffer to its enabled level, so that the
       whole block stays biased in power-down.
     - The [[fault]] pd_gate_tied_on of signoff/bpf_biquad.toml
       (tests/faults/pd_gate_tied_on.patch) against spec:idd_pd/schematic:
       with the fault, 211.9 uA flow in power-down at hot_current and every
       corner fails, against 0.167 uA without it (`signoff run
       signoff/bpf_biquad.toml`).
   * - **R4.** The CI budget counted seven corners, but nine are locked
       (sf_hot and fs_cold added) and every row is judged at each of them. At
       the plan's own rates CI took 63 to 72 minutes against the 60 minute
       limit.
     - high
     - The plan lists all nine corners, THD runs at codes 0, 4 and 7, each
       tone window ends 10 us after enable, and the stage budgets total
       53 minutes on two cores. The tone window now ends 15 us after
       enable, because the fix of B1 takes the settled level after the
       10 us of the wake-up.
     - The time of each stage and of each group of the plan's budget,
       which .ci/run prints on every run. Nothing fails when a group runs
       over its budget, so the times are read from the log. The stage
       "biquad" runs the whole schematic sign-off (the ac, supply, thd and
       duty-cycle testbenches at the nine corners and the three netlist
       faults), and the times that signoff prints for spec and faults
       count toward the groups "biquad benches" and "signoff faults". In
       three runs on a clean clone on two pinned cores, spec took 432 to
       631 s against 960 s, and faults 295 to 397 s against 840 s
       (doc/ci.md). With the mismatch and noise testbenches (commit
       fea1535), the other benches took 589 s, mismatch and noise about
       117 s against 300 s, and faults 376 s. On a machine with cores of
       about half the speed, the clean-clone run of 1989ce7 (the fix of
       B1) took 113 s for the tests against 240 s, 1137 s for the other
       benches against 960 s, 219 s for mismatch and noise, 824 s for the
       faults against 840 s, and 2335 s in all against 3480 s. The layout
       stages are not built yet (listed in signoff/pending as
       layout:bpf_biquad and faults:\*).
   * - **R5.** With pd high from power-up, the parked bp, lp and vcm sit near
       0 V, which is 1.78 V under vcm at 2.97 V. At slow_rc and code 0 the
       first wake-up then took about 5.8 us (0.5 us of bias start, 0.9 us of
       OTA slewing and 4.4 us of ringing down from 0.4 V).
     - high
     - Every capacitor of the parked set is split between vdd and vss in the
       ratio of vcm, so the set rises to 0.6 vdd with the supply. The
       duty-cycle testbench starts from a supply ramp with pd high.
     - The first wake-up of the duty-cycle testbench, after a 20 us supply
       ramp with pd high, at every corner at the full port load: 1.64 to
       3.46 us, the longest at cold_linearity, against the 5 us limit
       (wake_up/schematic of `signoff run signoff/bpf_biquad.toml`).
   * - **R6.** A testbench that printed 0 when it found no peak passed the
       maximum-only rows f0_code0 (1.5 MHz) and thd (1 %), for example with
       the tail switch of the fixed segment wired to code0. A planted fault
       that doubled the core's mirror ratio cut the current to 0.086 times
       and passed as well.
     - medium
     - The no-result value of every figure lies on the failing side of its
       row. The planted fault doubles the core-to-tail mirror instead, which
       raises f0 at code 0 to about 1.77 MHz at fast_rc.
     - The no-peak and no -3 dB cases of the ac testbench's measurement
       (tests/benches/test_ac.py), which print 1000 MHz, 0 MHz and a Q of 0,
       the flat-output case of the thd measurement (100 %) and the
       unsettled case of the wake-up measurement (the 10 us window). The
       [[fault]] doubled_bias_mirror (tests/faults/doubled_bias_mirror.patch)
       raises f0 at code 0 to 1.881 MHz at fast_rc and fails
       spec:f0_code0/schematic (`signoff run signoff/bpf_biquad.toml`).
   * - **R7.** A pair finger of 0.6 um by 4.5 um lags 1.3 degrees at 3 MHz.
       With 1 degree more from the mirrors, Q at code 4 came to 3.94 at tt
       and 4.05 at the cap bcs corners.
     - high
     - Pair and mirror lag together are kept to at most 1.5 degrees, with
       pair fingers of minimum width and the shortest length that reaches
       the overdrive (5.0 um, see P1), and the damping is sized on the
       predicted Q.
     - The sizing code predicts the lag at code 4 (1.41 degrees at
       hot_leakage with the longer load mirrors of M1, doc/sizing.md from
       `make sizing`), sets the lead resistors of C1 and C2
       to cancel it and the C1 to C2 ratio for Q, and fails above 1.5
       degrees at the cap bcs corners (tests/sizing/test_design.py). On the
       schematic, q_code4 of the ac testbench is 3.45 at fast_rc, 3.65 at
       hot_leakage and 3.43 at fs_cold, loaded (q_mid/schematic of
       `signoff run signoff/bpf_biquad.toml`). The schematic leaves out the
       pair's non-quasi-static lag (P2).
   * - **R8.** The THD budget left out G2, which is three units driven by lp
       at the same swing, so its third harmonic reaches bp divided only by
       8/3. At cold_linearity the overdrive falls to about 0.18 V, one pair's
       HD3 is about 0.96 %, and the total came to 0.86 to 1.03 %.
     - medium
     - THD at cold_linearity is budgeted at 0.5 % in the schematic, and above
       that the unit pair is linearised rather than given more current.
       Estimates of how the four terms combine range from 0.25 to 0.75 of one
       pair's HD3, and a behavioural square-law loop at code 4 gives 0.16 to
       0.22, so the margin depends on how far the real pairs depart from the
       square law.
     - The thd testbench at the nine corners, codes 0, 4 and 7, on the
       schematic: 0.19, 0.25 and 0.31 % at cold_linearity, the highest
       anywhere, so no linearised pair is needed, with a margin of
       0.19 % to the aim (thd/schematic of `signoff run
       signoff/bpf_biquad.toml`).
   * - **R9.** The draft stretch bound of 100 uVrms lay under the physical
       floor. At code 4 (about 17 uS per OTA unit) the pair devices alone
       give about 217 uVrms from f0/2 to 2 f0 and the mirrors raise it to
       about 460 uVrms, so 100 uVrms would take about 4.7 times the gm and C,
       some 575 uA.
     - medium
     - The specification gives this stretch row no number, so its bound is
       locked at 250 uVrms, near the pair floor. No current or THD is traded
       for it.
     - vn_in_uvrms of the noise testbench (benches/noise.sp), printed as
       the stretch row noise_in: 462 to 629 uVrms over the nine corners and
       549 uVrms at tt. The row is unmet and stays in signoff/pending as
       stretch:noise_in (see N1).
   * - **S1.** bp is an unbuffered integrating node, and no load on bp or vcm
       was stated or simulated. A load of 1.5 pF from bp to vss at slow_rc
       scales f0 by sqrt(3/4.5) = 0.82 and takes the worst code 7 from 3.5 to
       2.9 MHz, under the 3.0 MHz limit, and 0.5 pF from bp to vcm puts about
       9 % of bp on vcm, where G3 and G2 feed it back and lift Q at code 4
       from 3 to above 4.5.
     - high
     - The port table in the description of the block states the largest
       load (bp at most 0.5 pF to vss and 0.1 pF to vcm, vcm at most 1 pF to
       vss with no DC load). C1 and the vcm decoupling are sized with that
       load. Every biquad testbench runs at full load, and the ac testbench
       unloaded as well.
     - The ac testbench at both loads at the nine corners: f0 at code 7 is
       3.248 MHz at slow_rc loaded and 3.634 MHz unloaded, and Q at code 4
       3.65 at hot_leakage loaded (`signoff run signoff/bpf_biquad.toml`).
       The thd and duty-cycle testbenches run at full load at the nine
       corners as well.
   * - **S2.** In power-down the divider is open at both ends, so bp, lp and
       vcm float on about 10.4 pF. Net leakage of 10 pA moves them 0.1 V in
       0.1 s, and after seconds at 85 C they sit near a rail. An enable at
       code 0 after ten seconds finds them up to 1.8 V off, and G3 slewing
       them at about 0.4 V/us adds about 4 us to the usual 3 us of linear
       settling, against the 5 us limit. The duty-cycle testbench misses this
       because its off-times are under 1 ms.
     - high
     - A weak divider of five long pmos diodes holds vcm in power-down,
       within the 2 uA idd_pd limit. Its current runs in subthreshold, from
       0.021 uA at tt to 0.167 uA at hot_leakage, so it is far weaker than
       the plan's 0.2 uA at the cold corners. The duty-cycle testbench gains
       a wake-up from the settled power-down operating point.
     - The fifth wake-up of the duty-cycle testbench, at code 0 from the
       operating point with pd high: 1.34 to 3.40 us over the nine corners,
       the longest at fast_rc, and idd_pd_ua of the supply testbench,
       0.167 uA at hot_leakage with the hold (`signoff run
       signoff/bpf_biquad.toml`).
   * - **P1.** In the kit's PSP model a pair finger of 0.15 um by 2.3 um
       reaches only 0.20 V of 2 Id/gm at tt at the budgeted tail of 0.87 uA,
       and it needs 1.97 uA per unit pair for 0.3 V. The plan's finger
       therefore misses either the HD3 budget or the supply budget. The
       plan's square-law estimate does not hold for it in the kit's model.
     - high
     - The sizing code takes the shortest pair leaf whose 2 Id/gm reaches
       0.30 V within the supply budget, which is 0.15 um by 5.0 um. Its lag
       at code 4 is 0.41 degrees at tt, and with the mirrors of M1 1.22
       degrees, inside the R7 budget. The leaf is not drawn yet.
     - test_short_pair_leaf_refused_for_its_overdrive and
       test_no_pair_within_a_small_budget in tests/sizing/test_design.py;
       the leaf is listed in signoff/pending as layout:leaf_pair_l5p00.
   * - **P2.** The kit's hv models run quasi-static (swnqs is 5 only with
       rfmode = 1, and rfmode is 0 by default), so a schematic simulation
       leaves out the pair's non-quasi-static lag, 0.4 w Cgs/gm, which is
       about 0.4 degree at code 4.
     - medium
     - None yet. The sizing code includes that lag in its prediction of Q,
       which should put the prediction of Q above the schematic's.
     - tests/benches/test_tuning.py prints the sizing code's f0 and Q beside
       the tt schematic's at codes 0, 4 and 7, and fails beyond 15 %. The
       schematic's Q came out 2 to 3 % above the prediction, the opposite
       sign, so other differences between the model and the schematic (the
       cascode nodes and junctions that the model leaves out) outweigh the
       missing lag. The lag is not measured apart.
   * - **P3.** The port loads to vss (0.5 pF from bp and 1 pF from vcm) are
       outside the 3:2 split, so with the full load the parked set rises to
       0.515 vdd, not 0.6 vdd. At 2.97 V that is 0.25 V under vcm at the
       first enable, more than the 0.1 V that R5 allows.
     - medium
     - None. The split stays as near 3:2 as whole units allow, which is
       right unloaded. At full load the first wake-up after power-up still
       holds the limit with room (at most 3.5 us), so the decoupling is not
       moved toward vdd.
     - The parked levels in doc/sizing.md, and the first wake-up of the
       duty-cycle testbench at full load at the nine corners
       (wake_up/schematic of `signoff run signoff/bpf_biquad.toml`).
   * - **P4.** f0 spreads over the nine corners by 1.72 at code 0, against
       the 1.48 of the plan, because the constant-gm core holds gm R only
       within the drift of the inversion level, and the full load adds 0.6 pF
       to bp, so the loaded code 7 sits lower again. The worst code 0
       (unloaded, fast_rc) and the worst code 7 (loaded, slow_rc) cannot both
       reach the design aims of 1.35 and 3.3 MHz.
     - medium
     - The capacitor counts balance the margins of the f0 and Q rows
       against the limits. With a wiring allowance of 50 fF on bp and on lp,
       1.352 MHz at code 0 and 3.305 MHz at code 7 are predicted, 10 %
       inside each limit. A core with less drift of gm R is the fix if the margins
       of the layout come out thinner.
     - The rows per corner in doc/sizing.md, and the f0 rows of the ac
       testbench at the nine corners: 1.329 MHz at code 0 (fast_rc) and
       3.248 MHz at code 7 (slow_rc) on the schematic (f0_code0/schematic and
       f0_code7/schematic of `signoff run signoff/bpf_biquad.toml`).
   * - **L1.** The first pair and mirror placed each end dummy on its own
       diffusion island, 0.30 um from the row, so the end fingers saw a
       diffusion edge and the inner ones did not. In the ABBA pair the end
       fingers are all A, which makes the difference in length of diffusion
       and trench stress a systematic offset, and in the 2:1:2:4 mirror a
       ratio error.
     - medium
     - Each end dummy now abuts its row at the finger pitch and shares the
       row's end diffusion, with its gate and outer diffusion tied to the
       ring above and below the row. Segments of the pair meet on a shared A
       drain, so they need no dummy between them. Dummies that LVS keeps are
       in the schematics of the test cells and of the biquad.
     - The tests ends-pair, ends-mirror-n, ends-mirror-p and
       ends-moved-dummy of tests/khotile.test (the first and last instance
       of every row a dummy, every instance abutting the next at the pitch,
       and a dummy moved by one grid step caught), and the layout check
       (`make check`, checks/layout_check.py) on the GDS of every test cell:
       every gate of a row on one diffusion at the finger pitch, a dummy
       tied to the ring at each end. The cells built before this fix fail
       that check with three diffusion islands to a row.
   * - **B1.** The wake-up figure depends on the time step of the
       duty-cycle testbench. Gear integration at trtol 7 and reltol 1e-5
       damps the tone, so the settled envelope in the transient sits
       0.15 dB under the AC gain times the tone, which is the level the
       1 dB band is drawn around. With the sizes before M1, the first
       wake-up at tt reads 3.54 us,
       3.42 us at trtol 3 and 3.32 us at trtol 1, and a maximum step of
       5 us in place of 2 us moves it by 0.5 %. The four wake-ups of the
       cycle at tt all read 3 to 7 % longer than at trtol 1, and an
       envelope that falls into the band from above would read short.
     - medium
     - The settled level is now taken from the same transient: the tone
       runs 15 us after each enable, and the level is the mean envelope
       over its last three periods, all after the 10 us window of the
       wake-up. The wake-up is the last entry of the envelope into the
       1 dB band around that level, and it reads the window length if the
       envelope is outside the band after 10 us. The AC gain times the
       tone stays as a cross-check, and a settled level more than 0.5 dB
       from it also reads the window length, with the reason in the log.
       With Gear integration the wake-ups still moved by up to 5 % at tt
       between trtol 7 and 2.333 (the wake from the long power-down came
       from above, 3.055 against 2.907 us), so the testbench now uses the
       trapezoidal rule at trtol 2.333, which damps no tone. The longest
       wake-up over the nine corners went from 3.49 us at fast_rc to
       3.46 us at cold_linearity.
     - The hand-worked cases of tests/cases/benches/wake_cases.toml, run
       by tests/benches/test_dutycycle.py: an envelope rising into the
       band, one that overshoots and enters from above, one that leaves
       the band again, one that enters after the window, one still
       growing at the end, a tone too slow for three periods in the
       settling window, a wave cut short, and a missing and a garbled wave
       file. The step check in doc/ci.md (section "The wake-up figure and
       the time step"): at tt and at cold_linearity every wake-up at
       trtol 2.333 lies within 1.7 % of the same run at 0.7778.
   * - **M1.** With the kit's mismatch libraries, 20 seeds gave
       sigma(f0)/f0 = 7.4 % at code 4 (tt, full load) and Q from 3.13 to
       3.85, against the 2 % stretch row. The bias and tail mirrors of
       0.5 x 1 um fingers and the load mirrors of 0.5 x 0.5 um ran small
       at high gm/Id. A probe of 20 seeds that switched the mismatch of
       one group on at a time (run by hand with mm_ok = 0 on the others,
       and not kept in the project) put 3.6 % on the core pmos mirror,
       1.4 % on the core devices and 1.7 and 1.1 % on the nmos and pmos
       load mirrors, and about 3.2 % on the tail reference and 2.3 % on the
       tail segments.
     - high
     - The sizing code reads the kit's coefficients into
       sizing/data/mismatch.csv (`make mismatch`), predicts each group's
       part of sigma(f0)/f0 and takes for each group the shortest leaf
       whose part is within its share (sizing/leaves.py). The core moves
       to fingers of 0.15 x 10 um, the core pmos mirror and the tail and
       reference to fingers of 1 x 8 um, the pmos load mirror to 0.5 x
       0.7 um and the nmos load mirror to 0.5 x 1.5 um. The predicted
       sigma(f0)/f0 is 1.45 % and sigma(Q)/Q 2.7 % (doc/sizing.md).
     - f0_spread of the mismatch testbench over 40 seeds at tt: 1.66 %,
       with Q from 3.11 to 3.53. tests/benches/test_spread_second_opinion.py
       runs the same 40 seeds and holds the prediction within a factor of
       1.5 of them, and tests/sizing/test_matching.py checks one mirror
       against Pelgrom's law by hand. Outside CI, the same 40 seeds give
       1.99 % at fast_rc, 1.45 % at slow_rc and 1.31 % at hot_leakage
       (`signoff sim signoff/bpf_biquad.toml mismatch --samples 40
       --corner CORNER --schematic`).
   * - **N1.** The input-referred noise from f0/2 to 2 f0 at code 4 was
       642 uVrms against 250 uVrms, and the load mirrors gave 85 % of its
       power.
     - medium
     - Partly. The longer load mirrors of M1 bring it to 549 uVrms at tt.
       The pair devices alone give 231 uVrms at tt, so the load mirrors may
       add only 0.17 of the pair's noise power, against 0.5 even at a sixth
       of the pair's gm each. Three attempts were made and none is kept:
       the M1 sizes (549 uVrms), a 60 kohm rppd under each nmos load-mirror
       device (505 uVrms, with Q at hot_leakage up to 3.90), and half the
       pmos load-mirror fingers (516 uVrms); the last two together give
       469 uVrms. The row stays unmet.
     - vn_in_uvrms of the noise testbench at the nine corners: 462 to
       629 uVrms, the highest at hot_leakage. The attempts are the patches
       in doc/attempts, each run with `signoff sim signoff/bpf_biquad.toml
       noise --corner tt --schematic` (doc/bpf_biquad.rst, Noise).
       tests/benches/test_noise_bench.py holds the pair's part within 25 %
       of 4 k T gamma / gm by hand.
   * - **T2.** With 5.1 % of margin at code 7 (slow_rc) and 0.25 in Q
       (hot_leakage), a sigma of 7.4 % left about one part in four under
       3.0 MHz.
     - high
     - The sizing code moves each f0 and Q row at its worst corner by
       3 sigma of mismatch and fails if a limit is crossed
       (sizing/leaves.py). The mismatch testbench runs outside CI at the
       corners that set each margin.
     - The 40-seed runs of M1: at slow_rc f0 at code 7 has a mean of
       3.235 MHz and a mean less 3 sigma of 3.105 MHz, the lowest seed
       3.124 MHz; at fast_rc f0 at code 0 a mean of 1.158 MHz and a mean
       plus 3 sigma of 1.247 MHz (loaded); at hot_leakage Q at code 4 a
       mean of 3.66 and a mean plus 3 sigma of 3.89, the highest seed
       3.82. No seed leaves a limit. The shift from extraction is not known
       until the layout exists.
   * - **T4.** Output noise over the band divided by the peak gain sees only
       the filter's noise bandwidth, so 250 uVrms of it would pass about
       490 uVrms of input-referred noise.
     - medium
     - vn_in_uvrms integrates ngspice's input-referred density, and the
       output noise is printed apart as vn_out_uvrms, which judges nothing.
     - The noise testbench at tt: vn_in_uvrms 549 and vn_out_uvrms 330.
       tests/benches/test_noise_bench.py checks the post-script on a
       noise file with known entries.
   * - **W1.** The long-channel bias of M1 slowed the start of the bias. With
       the tail reference at the core current and a start-up injector of
       0.5 um, the wake-up from the long power-down took 7.1 us at
       cold_headroom and 6.2 us at cold_linearity, over the 5 us limit.
     - high
     - The tail reference runs at twice the core current, so it charges
       the tail gates twice as fast, and the injector is 2 um wide, so the
       gates of the core pmos mirror are pulled down sooner. The bias
       current stays within its 25 uA budget (24.8 uA at tt).
     - wake_up/schematic of the duty-cycle testbench at the nine corners:
       at most 3.46 us, at cold_linearity, and removed_startup still fails
       it.
   * - **B2.** With the M1 sizes the duty-cycle testbench stopped on a time
       step too small at the code edges in power-down, first at fast_rc
       and, once the injector grew, at fs_cold.
     - medium
     - abstol of the testbench went from 1 pA to 0.01 pA. At tt the five
       wake-ups move by at most 1.0 % against 1 pA (2.804 us against
       2.777 us for the first).
     - wake_up/schematic at all nine corners, which also converges with
       the trapezoidal rule of the fix of B1. tests/benches/figures_before.py
       gives the old testbench the same abstol when it writes the figures
       that test_figures_kept.py compares, so that only the cost cuts are
       compared.
   * - **T1.** A dummy with gate, source and drain on one strap, abutted to
       an ABBA row that ends on the A drain, shorts that drain to the off
       rail.
     - high
     - Every dummy leaf has its gate and outer half-diffusion on the off
       rail and its inner half-diffusion as the row's end terminal; a
       dummy that LVS keeps is in the schematic. The six dummy leaves of
       the sized biquad are drawn the same way.
     - LVS of every test cell in `signoff run signoff/khotile.toml`,
       among them kt_leaf_pair, whose ABBA row ends on the A drain, and
       the leaf-ports tests of tests/leaves.test, which find each dummy's
       gate pad tied to its outer pad.
   * - **T3.** Once the block is extracted, every spec fault becomes a
       rebuild, LVS, extraction and its bench at nine corners, on slower
       extracted netlists.
     - high
     - None yet: the biquad is not laid out. The OTA unit's extracted
       bench is to be timed first, in the issue that lays it out, and the
       block's benches and faults planned from that figure.
     - Pending (layout:bpf_biquad in signoff/pending).
   * - **T5.** The area budget added to more than the row.
     - medium
     - The plan budgets the pair at its real pitch, one iso ring for the
       eight pairs and the vcm decoupling over the active cells. The
       capacitor array now puts the decoupling in its ring: kt_caparray,
       with C1, C2 and the 28 decoupling units, is 10,289 um2 against the
       plan's 6,000 um2 for C1 and C2 with a dummy ring, so either the
       block takes the array as drawn or the ring goes back to dummies and
       the decoupling over the OTA units. The row stays printed as unmet if
       it misses.
     - stretch:area in signoff/pending until the block is laid out; the
       area of kt_caparray from `signoff run signoff/khotile.toml`.
   * - **K1.** A strap through a single via, such as the B drain of a pair
       of one unit pair, was a metal2 square of 0.09 um2, under the kit's
       least Metal2 area of 0.144 um2 (M2.d).
     - medium
     - khotile::strap grows a strap shorter than 0.5 um to 0.5 um about
       its vias.
     - DRC of kt_leaf_pair in `signoff run signoff/khotile.toml`, and the
       test strap-least-area of tests/khotile.test.
   * - **K2.** Magic writes rppd without EXTBlock, so the kit's LVS sees no
       resistor, and the kit's own generator puts the end contacts 0.28 um
       from the body, where the rule Rppd.c wants them 0.20 um from the
       salicide block that Magic draws over the body.
     - high
     - The rppd leaves hold their contacts 0.20 um from the body.
       layout/extblock.py adds EXTBlock over every rppd of the GDS, grown
       by 0.18 um with gaps under 0.31 um filled, and signoff judges the
       resistor strings from that GDS.
     - DRC and LVS of kt_rstring_core, kt_rstring_div and kt_rstring_lead
       in `signoff run signoff/khotile.toml`, and the leaf-ports tests of
       the rppd leaves, which hold each contact at 0.20 um from the body.
   * - **K3.** With others at AC ground, every capacitor of the array sees
       its wiring and its coupling to the others. Full-width buses for
       each net would add the same wire to C1 (14 units) as to C2 (20
       units): worked from Magic's coefficients for five channels of TopMetal2,
       about 0.6 % of ratio error.
     - high
     - Each unit reaches its net through its own strap and one tile of
       track, and the few risers add 3.9 to 5.8 um a unit; the pads cover
       only the middle of each MIM, so neighbouring top plates barely
       couple.
     - cap_ratio at tt, slow and fast in `signoff run
       signoff/khotile.toml`: at worst 0.115 % (C2 at fast) against 0.5 %.
       tests/benches/test_caparray.py: a planted strap of 9.0 fF by hand
       on C1 moves its deviation by 0.30 %, against 0.32 % by hand.
   * - **K4.** The pmos load mirror is 1:1 with six fingers a device, three
       drain slots each. One row cannot mirror two odd outputs about its
       middle, and the mirror primitive refused them; in a cascode row two
       outputs share no net, so they cannot abut on one diffusion either.
     - high
     - The cascode mirror puts a dummy gate on the rail between every two
       slots of different outputs, in both rows, and centres two odd
       outputs of three slots or more in the core
       ``p p s q q q q x x x x p p p p s q q``, whose centroids and second
       moments agree. It costs six dummy gates a row, the area of the eight
       fingers that the sizing might otherwise have chosen.
     - DRC and LVS of kt_mirror_casc_p and kt_mirror_casc_n in `signoff
       run signoff/khotile.toml`; the centroids of both rows proven from
       their nets by the layout check, and the planted fault
       mirror_off_centroid; the tests columns-centred and
       columns-separated of tests/cascode.test.
   * - **K5.** In the layout check, A and B were told apart by their
       manifest slot, a dummy tied to the ring through Metal2 read as
       untied, and nothing proved the iso p-well apart from the substrate.
     - medium
     - The check traces the nets from poly and diffusion to the labels:
       A and B by their gate nets, a dummy by its net against the ring's,
       the outputs of a mirror by the diffusion beside each gate; and an
       iso ring must have a closed n-well ring with nBuLay under the whole
       p-well reaching under the n-well.
     - tests/checks/test_layout_check.py (an A/B exchange off centroid and
       one that keeps the centroids, a Metal2 tie with and without its via,
       the p-well with no nBuLay, a short one, a cut n-well and an nBuLay
       1 nm short against 5 nm under) and tests/checks/test_mirror_check.py.
   * - **K6.** The tcl test runner passed when a test file stopped with an
       error before its end: the tests after the error never ran, and the
       total counted only those that did.
     - medium
     - tests/all.tcl fails when any test file does not reach its
       cleanupTests.
     - tests/scripts/test_tcl_runner.py runs a copy of the runner on a
       test file that stops after its first test, and on good ones.
   * - **K7.** In the first pair bench an off segment's source had no DC
       path: its operating point needed ngspice's transient fallback, and
       the offsets of a segment alone moved by ten times with the
       tolerances.
     - medium
     - Each configuration is its own instance, and an off segment's
       source is held at the drains' voltage, so its devices carry no
       current.
     - The bench pair in `signoff run signoff/khotile.toml`, which prints
       no note of a fallback; tests/benches/test_pair_bench.py.
   * - **K8.** The mirror spread row mirror_sigma asks for 0.5 % over 40
       seeds. The mirrors of the biquad are sized for its f0 spread, where
       G2 and G4 each average three units, and spread 4.1 % (pmos load
       mirror) and 5.5 % (nmos load mirror) alone.
     - low
     - None: for 0.5 % the pmos load mirror would need 66 times its area,
       and the capacitance on dp and out with it. The stretch row stays
       printed as unmet at 6.01 % (the worst of six outputs).
     - stretch:mirror_sigma in signoff/pending; Pelgrom by hand against the
       40 seeds in tests/benches/test_mirror_bench.py (4.09 % and 5.43 %
       by hand).
   * - **F1.** Two planted faults of the plan, a short of bp to ground that
       must fail LVS and a cut spacing in a mirror that must fail DRC, test
       signoff's own LVS and DRC and nothing that the project wrote.
     - medium
     - Both are dropped, and so are their rows faults:bp_shorted and
       faults:mirror_spacing in signoff/pending. The three spec faults
       stay planted in copies of the netlist and move onto the layout and
       the netlist alike once the biquad is laid out, and the four
       layout-check faults stay on the khotile test cells until then
       (faults:biquad_layout in signoff/pending).
     - The [[fault]] entries of signoff/bpf_biquad.toml and
       signoff/khotile.toml, every one of which tests a testbench or the
       layout check.
   * - **F2.** The ring check named the ring's corner, not its gap. A 1 um
       cut across the p+ ring of kt_pair_n at x = 68.6 um on its bottom
       side was caught with the message "open near x -2.480 um", the
       ring's left edge. On the top cell, with many rings, a gap could not
       be found from its message.
     - low
     - An open ring names every gap. A side of a closed ring, corners
       apart, is one piece from end to end, so the check reports the
       stretch before the first piece of each side, after its last and
       between each two, with its box in um and its side, and a corner
       with no shape at all as a corner. Shapes that touch at a corner
       point alone are no longer joined. An open ring with no break on a
       side still fails, and names its first piece. The n-well ring of an
       iso ring names its gaps the same way.
     - tests/checks/test_ring_gaps.py: the cut of F2 in a kt_pair_n built
       by Magic, read back as "open at x 68.100 to 69.100 um, y -5.000 to
       -4.000 um, on its bottom side"; a gap away from the corners, two
       gaps, an empty corner, a cut of 1 nm against a notch that leaves
       1 nm closed, a side whose halves meet at a corner point or miss by
       20 nm (the first passed as closed before), and a slit through the
       n-well ring. The [[fault]] ring_gap of signoff/khotile.toml now
       asks for the place of its gap in kt_pair_iso's body ring (x -0.480
       to 0.520 um on its bottom side), in `signoff run
       signoff/khotile.toml`.
   * - **K9.** A manifest entry with a field missing, such as a ring with
       no inner box, was reported as the primitive missing from the GDS,
       and a box of three numbers stopped the layout check with a Python
       error. Both failed, but neither said why.
     - low
     - The check stops with exit 2 and names the primitive and the field,
       or says that the entry is garbled. A cell that the GDS does not
       hold is still reported as not found.
     - test_ring_without_boxes_fails in tests/checks/test_ring_gaps.py.
   * - **O1.** The extracted OTA unit lags far more than its schematic. At
       tt and code 4 its transconductance lags 7.62 degrees at 3 MHz
       against 1.78 on the schematic, and 16.1 against 3.0 at code 0. The
       pair's drain strap ran 210 um beside its gate strap at 0.4 um and
       coupled 24 fF from each input onto its drain, a feed-forward path
       of the wrong sign, and the drains carried 72 fF of wiring in all.
     - high
     - The pair's source strap now lies between each gate strap and its
       drain strap (7.62 to 5.70 degrees), and the unit's pair spaces its
       straps 1.40 um apart (5.70 to 5.23 degrees, 855 um2 more area).
       The drains still carry 47 and 46 fF, x 29 fF and each cascode node
       9 to 14 fF, so the unit lags 5.23 degrees at code 4 and 10.0 at
       code 0 at tt. The sizing budgets 1.5 degrees at code 4, so Q at
       code 4 will rise on the extracted block. That is judged when the
       block is laid out (q_mid in signoff/pending), and the lag goes
       back into the sizing then.
     - The ota bench of signoff/bpf_biquad.toml at all nine corners on the
       extracted unit (`signoff sim signoff/bpf_biquad.toml ota`) and on its
       schematic (the same with ``--schematic``),
       compared by benches/ota_compare.py in CI. The two attempts are the
       pair's strap order and the strap_pitch of layout/ota_unit.tcl; their
       figures, and the 7.62 and 16.1 degrees before them, come from
       `signoff sim signoff/bpf_biquad.toml ota --corner tt` on each layout.
   * - **O2.** The sizing's lag model reads low. On the schematic at tt
       the unit lags 1.78 degrees at code 4 against 0.88 from the sizing's
       mirror poles. The simulation holds the pair's own lag (0.42 degree
       on a pair alone), which the sizing report says the kit's model leaves
       out, and the model has no pole at the cascode nodes. With the
       extracted wiring on dp, dm and x the sizing predicts 4.02 degrees
       with the pair's lag, against 5.23 extracted.
     - medium
     - None yet. Both comparisons stand as listed misses: the lag against
       the sizing with the extracted wiring, and the schematic's lag with
       the wiring's share of the sizing's poles (0.76 degree over).
     - test_lag_per_code (strict xfail) in tests/benches/test_ota_bench.py
       and the listed misses lag and lag_increment of
       benches/ota_compare.py. The share of added wiring is right: 10 fF
       on each of dp, dm and x adds 0.69 degree at code 4 in simulation
       against 0.66 predicted (test_extra_capacitance_against_simulation).
   * - **O3.** Each OTA input loads its node more than the sizing allows.
       The sizing's device tables take cgg from the model, which leaves
       out the gate-bulk overlap of 1.28 fF per pair finger, so an input
       reads 13 fF in the sizing, 39 fF on the schematic and 74 fF on the
       extracted unit. bp carries four inputs and lp four, about 300 fF
       each against a C1 of 14 units, which will lower f0 at every code.
     - high
     - None in this layout. The block's extraction takes the wiring of bp
       and lp back into the sizing, and the gate overlap must go into the
       device tables with it.
     - test_input_capacitance_against_sizing (strict xfail) and
       test_input_capacitance_with_gate_overlap (36.5 fF against 39.0 fF)
       in tests/benches/test_ota_bench.py; cin_inp_ff and cin_inn_ff of
       the ota bench at nine corners.
   * - **O4.** The OTA unit takes 10,465 um2 against the plan's 3,500 um2.
       The pair in its iso ring is 230 by 19 um, the tail mirror's 18
       fingers of 1 by 8 um take 179 by 11 um, and each load mirror in its
       ring 31 to 34 by 12 to 14 um. Eight units alone take twice the
       40,000 um2 of the area row.
     - medium
     - None. The pair is not shortened for area, and the row stays
       printed as unmet once the block is laid out (stretch:area in
       signoff/pending).
     - ota_unit.area_um2 of `signoff run signoff/bpf_biquad.toml`.
   * - **O5.** The extracted unit's operating point at slow_rc and code 0
       failed gmin and source stepping, and ngspice's transient fallback
       settled in a state with 0.60 uS of gm and 135 degrees of lag, which
       the bench printed as figures.
     - medium
     - The bench puts 10 Tohm on every node, as the ac bench does, and the
       unit settles at 5.02 uS. benches/ota_run.py voids any run whose
       operating point needed the transient fallback.
     - test_transient_fallback_voids_the_run in
       tests/benches/test_ota_compare.py; the ota bench at slow_rc.
   * - **O6.** The layout check takes each part of a unit in its own cell,
       so metal that the unit adds over a part's ring, which could short
       it or hide a gap, is not seen by the ring check. An entry of a kind
       that the check did not know was skipped without a word.
     - low
     - A unit's parts are checked one by one, and the unit's own metal is
       left to LVS and DRC. An unknown kind now fails.
     - tests/checks/test_unit_check.py: every part of ota_unit passes, a
       ring tile deleted from the tail inside the unit's GDS fails the
       tail's ring, a part missing from the GDS fails, a unit with no list
       of parts stops the check, and an unknown kind fails.
   * - **C1.** The core's pmos mirror devices cannot share one centred
       row at the sizes of the schematic. P1 and P2 had 14 fingers each,
       seven drain slots apiece, and P4 had 7 fingers, an odd count that
       leaves one finger's drain unshared. No row of two-finger slots
       puts the centroids of P1 and P2 together.
     - medium
     - The sizing takes the core mirror in steps of four fingers (16),
       P3 stays at twice that and P4 at half, so every device holds an
       even slot count. The core and tail currents stay as they were
       (1.725 against 1.723 uA at tt in the sizing report).
     - test_core in tests/sizing/test_netlist.py (P4 half the mirror, the
       mirror a multiple of four); the centroids of bias_corep in `make
       check`; LVS of bias in `signoff run signoff/bpf_biquad.toml`.
   * - **C2.** In one Magic session, a cell written after another that
       places the same rppd leaf lost that leaf's pSD in its GDS. vcm_ref
       built after kt_rstring_div had no rppd for LVS, and its bench ran
       with the divider open, so vcm read 1.98 V enabled and in
       power-down alike.
     - high
     - ``make layout`` runs one Magic session per cell. LVS of every cell
       with rppd passes from a clean build.
     - LVS of bias, vcm_ref and the kt_rstring cells in `signoff run`
       on both configurations from a clean clone in CI; vcm_on_v of the
       vcm bench against the divider by hand
       (test_enabled_level_is_six_tenths_of_the_string).
   * - **C3.** The extracted bias starts later than its schematic. As
       first drawn it took 3.47 us at tt against 2.43 us, 0.9 to 1.2 us
       later at every corner. With the wiring capacitance of the
       extraction removed it starts in 2.39 us; without the wiring on pg
       alone in 2.62 us, on ng alone in 2.87 us. pg carried 444 fF of
       wiring (201 fF to vdd, 86 fF to ng, 75 fF to vbn) and ng 310 fF,
       and in every pmos row the strap of P2's drain ran beside ng's,
       which moves the other way at start-up. The schematic's wake-up at
       its worst corner is 3.45 us against the 5 us of the wake_up row.
     - high
     - Two attempts. The pmos rows now order their drain straps so that
       P2's lies outermost beside vbn's, and pg and ng rise on shorter
       paths at the top of the cell: 3.03 us at tt, 0.51 to 0.69 us
       later than the schematic at every corner, with pg at 374 fF and ng
       at 294 fF. The two other strap orders that keep P2's drain from
       ng gave 3.14 and 3.08 us. What remains sits in the rows' own gate
       and drain straps over the n-well (without pg's and ng's wiring,
       2.41 us). The comparison stays a listed miss, and the wake_up row
       is judged on the extracted block in the next issue.
     - The listed miss startup of benches/bias_compare.py in CI;
       startup_us of the bias bench at nine corners, extracted and on
       the schematic (`signoff sim signoff/bpf_biquad.toml bias` and the
       same with ``--schematic``). The figures without parts of the
       wiring come from the tt deck of the bias bench run by hand on
       copies of the extracted netlist with those capacitors removed.
   * - **C4.** The bias, vcm_ref, logic and park cells take 21,828 um2
       against the plan's 3,000 um2 for all four. The bias alone takes
       17,146 um2, set by its 72 pmos fingers of 1 x 8 um and 40 core
       fingers of 0.15 x 10 um.
     - medium
     - None. The core devices are long for matching, and the area row
       stays printed as unmet once the block is laid out (stretch:area
       in signoff/pending).
     - CELL.area_um2 of `signoff run signoff/bpf_biquad.toml`.
   * - **C5.** The DRC that signoff runs did not flag two n-wells of
       different nets 1.5 um apart, under the kit's 1.8 um (NW.b1). The
       hold diodes of vcm_ref each need a well on its own net.
     - medium
     - The hold wells are spaced 2.0 um apart, and a test measures every
       gap between separate n-wells of vcm_ref against 1.8 um. The tool's
       part is in signoff/pending.
     - test_hold_wells_apart and test_hold_wells_too_close_found (1.75 um
       flagged) in tests/checks/test_vcm_ref.py.
   * - **C6.** logic and park hold no khotile primitive, so the layout
       check had no kind for them and would fail them or skip them.
     - low
     - A cell of bare leaves is entered as kind cell with its leaves, and
       the check fails it when a named leaf is not placed. The bias's two
       groups of single devices are checked the same way. Their rings
       are left to DRC and LVS.
     - tests/checks/test_cell_check.py: every leaf placed passes, a leaf
       missing fails, an empty or garbled list stops the check, and a
       cell missing from the GDS fails.
   * - **C7.** With the end dummies of the M2 rows (XMD, from rs to vss)
       in the bias subcircuit, the supply bench's operating point at
       fs_cold failed gmin and source stepping and the transient
       fallback, so idd_top and idd_pd had no value there. The same deck
       without XMD converged.
     - medium
     - The supply deck puts 10 Tohm on every node, as the ac deck does.
       idd_pd at fs_cold reads 0.0104 against 0.0102 uA without it.
     - idd_top/schematic and idd_pd/schematic of `signoff run
       signoff/bpf_biquad.toml` at all nine corners.
   * - **H1.** With the extracted netlists of ota_unit, bias, vcm_ref,
       logic and park in place of their subcircuits, Q at code 4 read 3.86
       to 6.57 (hot_leakage) and, with the array's wiring, f0 at code 7
       2.990 MHz at slow_rc. The unit lags 5.23 degrees at 3 MHz and
       code 4 against the sizing's 1.78, and an input carries 74 fF
       against 13 fF.
     - high
     - The sizing reads the extracted unit's lag per code, input
       capacitance and output wiring and the array's measured wiring
       (`make unit-figures`), and re-sizes: lead resistors of 2 um by
       9.9 um, C1 8 and C2 24 units. On the cells-extracted run f0 at
       code 0 is at most 1.336 MHz (fast_rc), f0 at code 7 at least
       3.262 MHz (slow_rc, loaded), Q at code 4 2.262 (cold_headroom) to
       3.637 (hot_leakage, loaded), and Q at every other code 2.193 to
       3.724, all inside the targets of 1.45 MHz, 3.12 MHz and 2.15 to
       3.75.
     - doc/cells_extracted/table.md (`make cells-extracted`, capacitance
       only); test_prediction_against_the_run and test_lag_left_out_fails
       in tests/sizing/test_extracted.py (f0 at tt and code 4 predicted
       2.6 % over the run, Q 1.7 % under; without the lag Q reads 26 %
       under).
   * - **H2.** The RC netlists stall the operating point: at each corner
       the first one failed gmin and source stepping and took about
       6.5 minutes in the transient fallback.
     - high for CI
     - The stall comes with the RC netlist of ota_unit: with RC for any
       one of the other four cells alone, gmin stepping converges. A
       nodeset from the capacitance-only operating point, KLU and a
       larger iteration limit did not help. The run with `--parasitics
       rc` finds each operating point by a transient at once (optran),
       which took 142 s against 560 s at tt for one code and moved Q by
       0.2 %; the netlists are unchanged. In the full RC run the
       transient operating point of some codes did not finish within
       10 to 15 minutes (code 0 at slow_rc, fast_rc and
       cold_linearity), so the committed run is capacitance only, and
       the stall stays open.
     - doc/ci.md (The cells-extracted run and the RC netlists); the
       cells-extracted table says capacitance only.
   * - **H3.** The tap rings of the resistor strings (bias_res in bias,
       vcm_ref_divider in vcm_ref) were not checked: four full-width cuts
       passed `make check`.
     - medium
     - The layout check judges a string's ring as it judges a mirror's,
       closed in diffusion and metal1, and names the place of a gap. Left
       open from the review of that fix: a part checked as its own cell
       gets no "in CELL" in its message; the cut cases run the check
       script with --only on a cut copy, not `make check`; no case places
       the capacitor array inside another cell; and a pair or mirror with
       no gates now fails the ring check, which no case covers.
     - tests/checks/test_string_ring.py: a cut on each side of both
       rings caught with its place, the script failing a cut ring, the
       uncut cells passing, a string without a ring failing.
   * - **H4.** With the sizes of the fix of H1, the schematic misses two
       rows: Q at code 4 reads 1.62 (cold_headroom) to 2.32 against 2 to
       4, and f0 at code 0 1.571 MHz at fast_rc against 1.5 MHz. The
       schematic's unit lags 1.78 degrees against 5.23 extracted and its
       inputs carry 39 fF against 74 fF, so the lead resistors that cancel
       the extracted lag overcompensate it, and its Q sits about 1.4 times
       under the extracted Q. The fault doubled_bias_mirror, judged by f0
       at code 0, can show nothing while that row misses.
     - high
     - None that holds both. The Q row's window is a factor of 2 and the
       spread over corners and loads alone is 1.43 on the schematic and
       1.61 extracted; three lead lengths (9.9, 7.5 and 5.0 um) gave
       schematic Q 1.62, 1.71 and 1.81 against extracted Q 3.64, 3.91 and
       4.23. The sizes keep the targets on the extracted cells, which the
       block is built from. Judged on the extracted block, both rows
       hold and the fault is caught, so the rows and the fault have left
       signoff/pending.
     - The extracted rows and the fault doubled_bias_mirror of `signoff
       run signoff/bpf_biquad.toml` (Results on the extracted block); the attempts in doc/bpf_biquad.rst
       (Results on the schematic); tests/benches/test_tuning.py holds the
       sizing's model with the schematic's own unit to the schematic.
   * - **E1.** The RC netlist that signoff extracts for the whole block
       found no operating point with the testbenches' shunt of 1e-13 S.
       At tt the ac testbench's first operating point ran into signoff's
       30-minute time-out in gmin stepping (rshunt and Sparse). With
       gshunt and KLU, dynamic gmin, true gmin and source stepping all
       failed, and the run was stopped at 15 minutes. Its 14,356 resistors
       run from 1 mohm to 1e15 ohm; the 606 above 100 Mohm lie nearly all
       on vss, in parallel with low paths.
     - high
     - Not done on the block. A study on the cells-extracted RC netlists
       (branch rc-wip, not merged) found the cause: the source node of
       each input-pair segment that the code turns off is held by leakage
       alone, and in the RC netlist it is several pieces joined by 1 to
       2 mohm of shared diffusion, which Newton cannot resolve at 1e-13 S
       (the stepping's floor was 1.85e-13 S). There, rshunt=1e12 with KLU
       brings in all 72 operating points of the ac bench, and moves f0 by
       -0.08 to -0.22 % and Q by +0.02 to +0.39 % against capacitance
       only. The block is judged on signoff's capacitance extraction
       (E3), and the RC row stands in signoff/pending
       (layout:bpf_biquad_rc).
     - The attempts in doc/ci.md (The extracted block's testbenches).
   * - **E2.** A shunt on every node as rshunt cost about 12 s at each
       analysis of the raw extraction of the block, whatever the solver:
       an operating point from a nodeset took 43 s with it and Sparse,
       13 s with it and KLU, and 0.6 s with KLU and no shunt. Without any
       shunt the centre dummy of the array (E6) leaves the matrix
       singular.
     - medium
     - The cost goes with the devices of the raw extraction: on the merged
       netlist (E3) an operating point takes 10.0 s with rshunt and Sparse
       and 9.7 s with gshunt and KLU. Every testbench keeps rshunt and
       Sparse. gshunt with KLU was tried and dropped: on the schematic at
       tt it failed every stepping at code 2, and it slowed the first
       0.52 ms of the duty-cycle transient from 44 s to over ten minutes.
       ngspice also has no noise analysis with KLU.
     - The runs in doc/ci.md (The extracted block's testbenches).
   * - **E3.** The extraction writes one MOS device for each finger, 1,554
       for the block against 402 distinct devices, and device evaluation
       is most of the simulation time.
     - medium
     - ``make merged`` writes each group of parallel fingers with the same
       terminals, drain and source areas and sizes as one device with m
       (scripts/merge_fingers.py), and signoff/bpf_biquad.toml signs the
       block off on that netlist (extracted), which LVS matches against
       the schematic. The merged netlist's operating point takes 9.7 s
       against 35 s.
     - tests/scripts/test_merge_fingers.py; a second simulation of the ac
       testbench at tt on both netlists gave the same f0 and Q at all
       eight codes, loaded and unloaded, to 1 part in 1e5.
   * - **E4.** The top's routes put 52.69 fF on bp and 65.60 fF on lp,
       over the sizing's allowance of 50 fF.
     - low
     - sizing/data/top_wiring.csv holds both figures (``make
       top-wiring``), and the sizing takes the larger of each and the
       allowance. The capacitor counts stay at 8 and 24 units, and the
       sizing's worst f0 at code 7 moves from 3.321 to 3.313 MHz.
     - tests/scripts/test_net_wiring.py, including a hand figure of the bp
       routes from the tech's area and fringe capacitance.
   * - **E5.** The block takes 147,456 um2 against the stretch row's
       40,000 um2. The eight OTA units alone take 83,720 um2, 10,465 um2
       each against the plan's 3,625.
     - low
     - None. The pair is not shortened for area, and the row is printed
       as unmet (stretch:area).
     - bpf_biquad.area_um2 of `signoff run signoff/bpf_biquad.toml`.
   * - **E6.** The top plate of the array's centre dummy is enclosed by
       the top-plate straps of the units around it, so no wire can tie it
       to a rail, and it has no DC path.
     - low
     - The schematic holds the same dummy (cap_ring in
       netlists/bpf_biquad.spice), and every block testbench has a shunt
       on every node (E2).
     - LVS of bpf_biquad in `signoff run signoff/bpf_biquad.toml`.
   * - **E7.** The sizing models the vcm decoupling as vcm_ref's 28 units,
       while the block also holds the array's ring of 32 units on vcm.
     - low
     - None yet. The ring lowers the vcm feedback that the model predicts,
       so the model's Q rise from vcm is an upper bound. The rows are
       judged on the extracted block, which holds both.
     - The extracted rows of `signoff run signoff/bpf_biquad.toml`.
   * - **D1.** The guide gave the peak gain as G1/G3 and said bp and vcm
       follow supply ripple alike. The extraction holds neither.
     - low
     - Narrowed to the ideal loop and slow supply changes.
     - None. No testbench drives vdd with AC.
