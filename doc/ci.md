# CI time of the biquad benches

The stage "biquad" of .ci/run is one `signoff run signoff/bpf_biquad.toml`.
Until the block is laid out, it runs the ac, supply, thd and duty-cycle
testbenches on the schematic at the nine locked corners (spec) and then
each of the three netlist faults, whose row's testbench runs again at the
nine corners (faults). The op testbench is not run, because no row reads
it. On two pinned cores the stage took 1139 s before the changes below and
724 s after them.

| run | spec | faults | whole run |
|---|---|---|---|
| before, 2 cores | 723 s | 415 s | 1139 s |
| after, 2 cores | 442 s | 282 s | 724 s |
| before, 1 core | 1402 s | 910 s | 2312 s |
| after, 1 core | 893 s | 493 s | 1387 s |

Spec and faults are the times that signoff prints for those checks, and the
whole run is the time of the command. The plan gives the benches 16 minutes
and the faults 14 minutes on two cores.

## How the times were measured

Each of the four runs is `signoff run signoff/bpf_biquad.toml` in a fresh
clone, under `taskset -c 6,7` for two cores or `taskset -c 5` for one, started
by scripts/runtimes.py. The sampler reads /proc every 0.2 s and keeps, for
every ngspice and python3 process whose working folder lies under
build/signoff, its start time and its user and system CPU time. A run's wall
time is from its start to the last sample that saw it, so both figures may
read up to 0.2 s short. The files in doc/ci hold every run:

| file | run |
|---|---|
| before_two_cores.csv | commit 0c8aba6, two cores |
| before_one_core.csv | commit 0c8aba6, one core |
| after_two_cores.csv | the decks of commit c3ebae4, two cores |
| after_one_core.csv | the decks of commit c3ebae4, one core |

The two runs of each pair ran at the same time on the 8-core machine, on
cores of their own, while single-deck experiments used two to three of the
other cores. Some of those experiments landed on core 5 beside the before
run on one core, which shows as wall time over CPU time in that run's rows,
most of it (about 100 s) in removed_startup. The sampler caught none of the post-scripts,
so they and signoff itself are not in the files. Each post-script took
0.2 s when run alone on the slow_rc folders of the run after, on two cores.

The tables below were written by

    python3 scripts/runtime_tables.py "before, 2 cores=doc/ci/before_two_cores.csv" \
        "after, 2 cores=doc/ci/after_two_cores.csv" \
        "before, 1 core=doc/ci/before_one_core.csv" \
        "after, 1 core=doc/ci/after_one_core.csv"

## Runs at once

Under taskset, signoff started as many simulator runs at once as it was
given cores. Under `taskset -c 6,7` two ngspice processes ran in 86.7 % of
the samples before and 90.3 % after, and under `taskset -c 5` never more
than one. Each run's CPU time lies within a few percent of its wall time in
the tables below, so the runs did not slow each other down here. The
measurement on four cores that started this study (2694 s for the stage,
and 200 to 330 s for single ac, thd and duty-cycle runs) was not
reproduced on this machine.

## Time per testbench and fault

Each row sums the nine corners.

| run | bench | CPU s, before, 2 cores | wall s, before, 2 cores | CPU s, after, 2 cores | wall s, after, 2 cores | CPU s, before, 1 core | wall s, before, 1 core | CPU s, after, 1 core | wall s, after, 1 core |
|---|---|---|---|---|---|---|---|---|---|
| spec | ac | 433 | 438 | 163 | 166 | 434 | 446 | 172 | 178 |
| spec | dutycycle | 454 | 460 | 453 | 459 | 465 | 479 | 457 | 471 |
| spec | supply | 75 | 77 | 83 | 84 | 74 | 77 | 76 | 78 |
| spec | thd | 389 | 395 | 159 | 162 | 382 | 393 | 155 | 159 |
| doubled_bias_mirror | ac | 405 | 413 | 159 | 162 | 411 | 443 | 156 | 160 |
| pd_gate_tied_on | supply | 52 | 53 | 56 | 58 | 52 | 54 | 52 | 54 |
| removed_startup | dutycycle | 283 | 285 | 276 | 279 | 306 | 405 | 264 | 271 |

## Where the time went

Profiles of single tt runs on one idle core, with ngspice's `rusage` after
each analysis, gave these costs:

| part | cost at tt |
|---|---|
| loading the deck and the kit's models | 1.0 s |
| `reset` after `alterparam` | 0.9 s each, nearly all of it subcircuit and parameter expansion |
| operating point of two copies of the block | 1.7 to 1.9 s, about 620 Newton iterations, most of them in dynamic gmin stepping |
| operating point of one copy | about 0.8 s |
| AC points | about 0.7 ms each for two copies, so a sweep of 44 points adds 30 ms |
| duty-cycle transient over 3.5 ms | 37.6 s, 9356 time points (2117 rejected), 27548 iterations |
| wake from the long power-down | 4.1 s |

So the ac testbench spent its 24 s on eight resets and eight operating
points, and a denser or thinner frequency grid changes little. Every
operating point starts from scratch: the first Newton iteration finds the
matrix singular, and ngspice falls back on gmin stepping.

At the cold corners (cold_headroom, fs_cold, cold_linearity, fast_rc) the
same operating point took up to 13.2 s for 1020 iterations at
cold_headroom. The solver kept the pivot order that it chose on the
singular first matrix, with 40772 fill-ins against 4231 otherwise, and
spent 9.4 s of the 13.2 s factoring. That made the ac, thd and supply
runs at those corners two to six times as long as at tt.

## What changed

| testbench | change | saving |
|---|---|---|
| ac | the code is set with `alter` on the dc value of Vc0 to Vc2, so the eight codes need no reset | 8 s a run (tt 23.7 s down to 15.7 s) |
| ac | `.option rshunt=1e13`, 10 Tohm from every node to ground, as the duty-cycle testbench already had | cold_headroom 95.7 s and fs_cold 99.0 s down to 21.3 s and 26.6 s |
| thd | the code by `alter`, and the tone's frequency by `alter @vt[sin]`, so the six resets go | about 3 s a run (tt 18.2 s down to 15.6 s) |
| thd | the same shunt | cold_headroom 101.2 s down to 19.0 s |
| dutycycle | the three codes of its AC part by `alter` | about 3 s a run, lost in the spread between runs |

The shunt draws at most 0.36 pA from a node at 3.63 V, and it moved no AC
or THD figure by more than 0.05 % (below). KLU (`.option klu`) was tried
in its place: it cut the cold operating point to 2.3 s, but failed to
converge at code 2 at cold_headroom and took 181 s at fs_cold.

tests/benches/test_figures_kept.py runs the decks as they were before
(tests/cases/benches) and as they are now on the tt schematic and fails if
any figure differs by more than 0.2 %. At tt every figure of the three
testbenches came out equal to the last printed digit. Over the nine
corners of the two runs on two cores, the largest difference was 0.017 %
in the ac testbench (cold_headroom), 0.048 % in thd (slow_rc) and none in
the duty-cycle and supply testbenches, faults included.

## What was left as it was

| part | reason |
|---|---|
| the duty-cycle transient, half of all CPU time after the change | its wake-up figure moves with any change of the time step (see below), so no change keeps it within 0.2 % |
| the supply testbench | the shunt raises idd_pd by 0.85 % at tt and doubles it at cold_headroom (0.13 to 0.28 nA), because the leakage figure is of the same order as the shunt's current. KLU gave the same figures and cut cold_headroom from 17.7 to 4.6 s, but it is not used after its failure in the ac testbench, and pivrel or pivtol did not help. The supply runs take about 10 % of the CPU time. |
| the coarse and fine AC sweeps of the thd and duty-cycle testbenches | one sweep fine enough for both would save one operating point a code, but moves each tone by up to 0.15 %, and the wake-up figure then by an unknown amount |
| AC points | they cost almost nothing against the operating point |
| the runs of a fault | signoff runs the testbench of the fault's row at all nine corners, and gives a deck no way to know it runs under a fault. The doubled-mirror fault reads only f0 at code 0, yet its ac run sweeps every code |

## The wake-up figure and the time step

Experiments on the tt duty-cycle deck, with its AC part replaced by the
tones of the tt run, gave these wake-ups (in us, the four of the cycle at
codes 0, 7, 4 and 0) and the settled envelope at the end of each tone
window against the AC gain at f0 times the tone:

| transient settings | wake-ups (us) | settled envelope against AC | transient time |
|---|---|---|---|
| trtol 7, maximum step 2 us (the testbench) | 3.539, 0.864, 0.944, 3.722 | -0.15 to -0.16 dB | 37.8 s |
| trtol 7, maximum step 5 us | 3.523, 0.864, 0.944, 3.727 | not read | 34.1 s |
| trtol 3 | 3.417, 0.846, 0.917, 3.601 | -0.07 to -0.10 dB | 44.4 s |
| trtol 1 | 3.323, 0.837, 0.919, 3.539 | -0.03 to -0.06 dB | 55.8 s |
| trtol 15 | 3.704, 0.903, 0.973, 3.930 | -0.26 to -0.28 dB | 30.7 s |
| trtol 30 | 4.179, 0.983, 1.043, 4.315 | -0.45 to -0.51 dB | 26.0 s |
| trtol 60, or a maximum step of 10 or 25 us | time step too small where pd rises after the first wake-up | | |

Gear integration damps the tone by a fraction of a dB at the step sizes
that trtol 7 allows, and because the 1 dB band is drawn around the AC
level, a wake-up settles into it later than the circuit does. A looser
step makes the testbench cheaper and its figure longer, a tighter one the
reverse, so the time of the duty-cycle testbench was not cut. The error is
design review finding B1. The table above used the sizes before the
matching re-size.

### The settled level from the transient

The testbench now draws the band around the envelope's own settled level,
the mean over the last three periods of a tone that runs 15 us after each
enable, and the wake-up is the last entry into that band (design review
B1). The settled level takes out the damping of the steady tone, but not
its effect on the envelope on the way there, so with Gear the figure still
moved with the step. Each row below is one `signoff sim
signoff/bpf_biquad.toml dutycycle --corner CORNER --schematic` on a copy of
the project whose testbench has the integration and trtol of the row, all
with the sizes of the matching re-size. The first row is the testbench of
c4d82b0, run at tt by ngspice in a folder that tests/benches/spice_run.py
prepared. The wake-ups are in the deck's order: codes 0, 7, 4 and 0 of the
cycle, then code 0 from the long power-down.

| corner | band around | integration, trtol | wake-ups (us) | settled level against AC |
|---|---|---|---|---|
| tt | AC level | Gear, 7 (the testbench before) | 2.804, 1.624, 1.815, 0.941, 2.900 | |
| tt | settled level | Gear, 7 | 2.659, 1.578, 1.768, 0.961, 3.055 | -0.13 dB |
| tt | settled level | Gear, 2.333 | 2.772, 1.611, 1.796, 0.945, 2.907 | -0.05 to -0.06 dB |
| tt | settled level | Gear, 1 | 2.820, 1.623, 1.811, 0.940, 2.850 | -0.02 to -0.03 dB |
| tt | settled level | Gear, 0.3333 | 2.845, 1.637, 1.818, 0.937, 2.791 | -0.01 to -0.02 dB |
| tt | settled level | trapezoidal, 7 | 2.810, 1.618, 1.804, 0.943, 2.886 | -0.04 to -0.05 dB |
| tt | settled level | trapezoidal, 2.333 (the testbench) | 2.839, 1.620, 1.820, 0.936, 2.828 | -0.02 to -0.05 dB |
| tt | settled level | trapezoidal, 0.7778 | 2.859, 1.638, 1.821, 0.937, 2.780 | -0.02 dB |
| cold_linearity | settled level | trapezoidal, 2.333 (the testbench) | 3.460, 1.768, 2.022, 3.156, 2.116 | -0.01 to -0.03 dB |
| cold_linearity | settled level | trapezoidal, 0.7778 | 3.507, 1.766, 2.028, 3.191, 2.096 | -0.01 to +0.01 dB |

A third of the tolerance is the test: every wake-up must agree within 2 %.
With Gear it moved the wake from the long power-down by 5.1 % from trtol 7
and by 2.1 % from trtol 1, and the first wake-up by 4.1 % from trtol 7.
That envelope comes down from 10 dB above the settled level and crosses
the upper edge of the band on a slope of about 1.5 dB per us, so a shape
error of 0.2 dB moves it by 0.15 us. The trapezoidal rule does not damp a
tone. At trtol 7 it still moved the same wake-up by 2.05 %, and at trtol
2.333 every wake-up lies within 1.7 % of the run at 0.7778, at tt and at
cold_linearity, the corner with the longest wake-up (3.46 us). The run at
0.7778 is doc/ci/trtol_third.patch applied to a scratch copy. The other
rows changed the testbench's option line in the same way.

## Stage times of .ci/run

`.ci/run` on a clean clone, with an empty HOME and `taskset -c 0,1`, gave
these times against the plan's budget on two cores, on commits 096f557,
827030b and 9608fab, which have the same decks and netlists. All three
passed.

| stage | 096f557 | 827030b | 9608fab | plan group | group's budget |
|---|---|---|---|---|---|
| install and tests | 121 s | 173 s | 140 s | pytest, layout check and its two faults | 240 s |
| sizing | 14 s | 17 s | 15 s | install and build | 300 s |
| layout | 1 s | 1 s | 1 s | install and build | |
| layout check | 1 s | 3 s | 2 s | pytest, layout check and its two faults | |
| khotile cells | 12 s | 17 s | 14 s | khotile cells | 360 s |
| biquad, spec | 432 s | 610 s | 631 s | biquad benches | 960 s |
| biquad, faults | 295 s | 295 s | 397 s | signoff faults | 840 s |
| biquad, whole run | 728 s | 905 s | 1028 s | | |
| total | 876 s | 1116 s | 1200 s | | 3480 s |

The same decks took 442 s for spec in the measured run on cores 6 and 7,
and 432 s to 631 s in the three CI runs on cores 0 and 1, so you should
allow about 45 % of spread between runs on this machine. Its cause was not
found.

The tests take most of the first stage because
tests/benches/test_figures_kept.py runs six decks at tt (about 100 s on
two cores). The plan's group "biquad DRC, LVS, extraction" has nothing to
run yet.

## Stage times with the mismatch and noise benches

The matching re-size added the mismatch testbench (40 seeds at tt) and the
noise testbench (nine corners) to the spec check, and the tests that run 40
seeds of the mismatch testbench at code 4 and 100 seeds of three rppd
strips. `.ci/run` on clean clones of fea1535, 705f866 and e9306e2 (the same
decks and netlists), with an empty HOME and `taskset -c 0,1`, passed with these
times:

| stage | fea1535 | 705f866 | e9306e2 | plan group | group's budget |
|---|---|---|---|---|---|
| install and tests | 205 s | 226 s | 288 s | pytest, layout check and its two faults | 240 s |
| sizing | 23 s | 21 s | 23 s | install and build | 300 s |
| layout | 1 s | 0 s | 1 s | install and build | |
| layout check | 1 s | 2 s | 2 s | pytest, layout check and its two faults | |
| khotile cells | 13 s | 13 s | 15 s | khotile cells | 360 s |
| biquad, spec | 706 s | 729 s | 740 s | | |
| of it the other benches | 589 s | 612 s | 630 s | biquad benches | 960 s |
| of it mismatch and noise | 117 s | 117 s | 110 s | mismatch (40 seeds) and noise | 300 s |
| biquad, faults | 376 s | 453 s | 419 s | signoff faults | 840 s |
| biquad, whole run | 1081 s | 1183 s | 1160 s | | |
| total | 1325 s | 1444 s | 1488 s | | 3480 s |

signoff reports one time for the whole spec check, so .ci/run estimates the
share of the mismatch and noise runs with scripts/bench_time.py. It adds
the time from each run's deck to its last log, over the 49 run folders of
the two testbenches, and divides by the two cores that signoff ran at once.
The estimate is 110 to 117 s, against the 5 minutes that the issue
allowed.

The first stage took 205 s, 226 s and 288 s, so it ran over its 240 s group
budget in the third run. Pinned to cores 2 and 3 after that run, the
Python tests took 209 s (`pytest --durations`). The slowest are tests/benches/test_figures_kept.py
(137 s, the old and new decks at tt, of which the duty-cycle decks are the
longest), tests/benches/test_spread_second_opinion.py (35 s, the 40 seeds)
and the sizing run that the tests share (20 s), which sizes the bias again
for every leaf it tries. Making that search cheaper is the first place to
win the stage back, and it was not done here. The same search is why the
sizing stage grew from about 15 s to 23 s.

What was not measured: a run on four cores, the khotile configuration's
runs, and the post-scripts within a sign-off.

## The test stage and the settled wake-up level

The clean-clone run of e9306e2 spent 288 s in the stage "install and
tests" against the 240 s of its group. Three parts of the Python tests took
most of it: test_figures_kept.py ran the decks of before and after the
cost cuts at tt, the 40-seed second opinion started every seed's operating
point from scratch, and the sizing run that the tests share sized the bias
again for every leaf that it tried. The times below are from one machine
whose cores are slower than those of the runs above: there `python3 -m
sizing` at c4d82b0 took 46.6 s, against the 20 s that the runs above give
for the same code, and the pytest part of the stage took 442 s on cores 2
and 3 (`pytest --durations`).

| part | change | time at c4d82b0 | time now |
|---|---|---|---|
| test_figures_kept.py | the figures of the decks before the cost cuts are a fixture, tests/cases/benches/figures_before.json, which `make figures-before` writes with the hashes of the netlist, the old decks and the bench scripts; only the current decks run, and a changed file fails the test until the fixture is written again | 276 s | 60 s, shared |
| test_tuning.py, test_noise_bench.py | read the shared runs of the ac and noise testbenches at tt instead of running their own | in the line below | shared |
| shared runs at tt | ac, thd, noise and the AC part of the duty-cycle testbench, all started at once | | 60 s |
| test_spread_second_opinion.py | every seed starts its operating point from the one without mismatch, written by one run before the seeds | 80 s | 42 s |
| the shared sizing run | the current density at a gate voltage is found on the table's own points in place of a 40-step bisection, a table row is interpolated in every column at once, and the loop model solves its matrix by cofactors; `make sizing` writes the same files | 44 s (46.6 s alone) | 30 s (23.3 s alone) |

The times are pytest's setup times on two pinned cores, the rest of the
machine running simulations, except the sizing alone, which ran on a core
of its own. The whole `make test` took 148 s.

The duty-cycle case of test_figures_kept.py now compares the tones of the
AC part (f0 and peak gain at codes 0, 7 and 4), which is all that the cost
cut of that testbench changed. Its wake-ups are no longer compared with
those of the deck before the cuts, because that deck's tone ends 10 us
after each enable and the wake-up measurement now needs 15 us.

The settled level costs the duty-cycle testbench 11 % more CPU time at tt,
nearly all of it for the longer tone. Each deck below ran at tt on a core
of its own, at the same time as the others:

| deck | CPU time at tt |
|---|---|
| before (Gear, trtol 7, tone to 10 us) | 131.0 s |
| tone to 15 us, Gear, trtol 7 | 144.7 s |
| tone to 15 us, trapezoidal, trtol 2.333 (the testbench) | 145.4 s |
| tone to 15 us, trapezoidal, trtol 0.7778 | not run beside these; in the step check above its runs took 223 s against 171 s at tt and 228 s against 160 s at cold_linearity (wall time, each on a core of its own) |

## Stage times with the settled wake-up level

`.ci/run` on a clean clone of 1989ce7, with an empty HOME, CI=true, no
stdin and `taskset -c 0,1`, passed on the slower machine of the section
above with these times:

| stage | 1989ce7 | plan group | group's budget |
|---|---|---|---|
| install and tests | 110 s | pytest, layout check and its two faults | 240 s |
| sizing | 21 s | install and build | 300 s |
| layout | 1 s | install and build | |
| layout check | 3 s | pytest, layout check and its two faults | |
| khotile cells | 20 s | khotile cells | 360 s |
| biquad, spec | 1356 s | | |
| of it the other benches | 1137 s | biquad benches | 960 s |
| of it mismatch and noise | 219 s | mismatch (40 seeds) and noise | 300 s |
| biquad, faults | 824 s | signoff faults | 840 s |
| biquad, whole run | 2181 s | | |
| total | 2335 s | | 3480 s |

The test stage is back within its group, at 113 s of 240 s with the layout
check. The group "biquad benches" ran 177 s over its 960 s. The longer tone
of the duty-cycle testbench adds about 14 s of CPU time to each of its
nine runs, about 63 s on two cores. The rest is the machine: the same
Python tests took 442 s here at c4d82b0 against 209 s on the machine of the
runs above, and the same sizing code 46.6 s against 20 s, so its cores ran
these jobs at about half the speed, and the benches took 589 to 630 s
there. The faults ran within their group, with the removed_startup runs
longer by the same 11 %. Nothing was cut to win the benches back in this
change.

## Stage times with the leaves, the capacitor array and the resistor strings

`.ci/run` on a clean clone of 8c2d148, with an empty HOME, CI=true, no
stdin and `taskset -c 2,3`, passed with these times. A second clean-clone
run of abcb38a, an earlier commit of the same change, pinned to cores 0
and 1, had started 12 minutes before and ran beside it to the end, so the
two shared the machine's memory and caches. That run passed too, in
2583 s, with 33 s for the khotile cells:

| stage | 8c2d148 | plan group | group's budget |
|---|---|---|---|
| install and tests | 161 s | pytest, layout check and its two faults | 240 s |
| sizing | 22 s | install and build | 300 s |
| layout | 3 s | install and build | |
| layout check | 9 s | pytest, layout check and its two faults | |
| khotile cells | 40 s | khotile cells | 360 s |
| biquad, spec | 1561 s | | |
| of it the other benches | 1325 s | biquad benches | 960 s |
| of it mismatch and noise | 236 s | mismatch (40 seeds) and noise | 300 s |
| biquad, faults | 787 s | signoff faults | 840 s |
| biquad, whole run | 2349 s | | |
| total | 2583 s | | 3480 s |

The khotile cells went from 20 s to 40 s: fourteen test cells in place of
four, the capacitor array's bench at three corners and a third fault. The
test stage grew by the tests of the leaves, the array and the strings,
among them tests/benches/test_caparray.py, which draws the array twice in
copies of the project and runs the bench three times (about 12 s alone).
Both stay within their groups. Nothing of the biquad changed; its benches
ran 188 s longer than at 1989ce7 and its faults 37 s shorter, which is the
other run sharing the machine. The group "biquad benches" stays over its
budget on this machine, as the section above explains.

## Stage times with the cascode mirror and the mirror and pair benches

`.ci/run` on a clean clone of 6d462f0, with an empty HOME, CI=true, no
stdin and `taskset -c 0,1`, passed with these times. No other CI run shared
the machine, but other work ran on cores 2 and 3 during the test stage
(pytest of the new tests, a layout build and a run of the khotile faults
that was not pinned), so that stage is on the slow side.

| stage | 6d462f0 | 8c2d148 | plan group | group's budget |
|---|---|---|---|---|
| install and tests | 220 s | 161 s | pytest, layout check | 240 s |
| sizing | 31 s | 22 s | install and build | 300 s |
| layout | 2 s | 3 s | install and build | |
| layout check | 11 s | 9 s | pytest, layout check | |
| khotile cells | 107 s | 40 s | khotile cells | 360 s |
| biquad, spec | 1338 s | 1561 s | | |
| of it the other benches | 1160 s | 1325 s | biquad benches | 960 s |
| of it mismatch and noise | 178 s | 236 s | mismatch (40 seeds) and noise | 300 s |
| biquad, faults | 767 s | 787 s | signoff faults | 840 s |
| biquad, whole run | 2107 s | 2349 s | | |
| total | 2476 s | 2583 s | | 3480 s |

The khotile cells went from 40 s to 107 s: two more test cells, the mirror
and pair benches at three corners, the mirror bench's 40 seeds for
mirror_sigma and a fourth fault. The test stage grew by the tests of the
cascode mirror, the benches and the layout check: tests/benches/
test_pair_bench.py runs the pair bench four times, two at a time (about
22 s on two cores), test_mirror_bench.py runs the mirror bench seven times
and signoff's 40 seeds once (about 28 s), and tests/checks/
test_mirror_check.py builds the mirror cells twice (about 4 s). The group
"pytest, layout check" came to 231 s of its 240 s in this run; after it, the
pair bench's sweep went from 20 uV to 50 uV steps, which took 6 s off its
tests. The biquad did not change; its benches ran 165 s shorter than at
8c2d148, when a second CI run shared the machine, and the group "biquad
benches" stays over its budget on this machine, as the sections above
explain.

## Stage times with the OTA unit

`.ci/run` on a clean clone of 791f92a, with an empty HOME, CI=true, no
stdin and `taskset -c 2,3`, passed in 1814 s. Other work (no second CI run)
shared the machine's other cores.

| stage | 791f92a | plan group | group's budget |
|---|---|---|---|
| install and tests | 148 s | pytest, layout check | 240 s |
| sizing | 10 s | install and build | 300 s |
| layout | 3 s | install and build | |
| layout check | 7 s | pytest, layout check | |
| khotile cells | 42 s | khotile cells | 360 s |
| biquad, DRC, LVS and extraction of ota_unit | 96 s | biquad DRC, LVS, extraction | 480 s |
| biquad, spec | 890 s | | |
| of it the other benches | 772 s | biquad benches | 960 s |
| of it mismatch and noise | 118 s | mismatch (40 seeds) and noise | 300 s |
| biquad, faults | 532 s | signoff faults | 840 s |
| ota bench, extracted | 68 s | biquad benches | |
| ota bench, schematic | 9 s | biquad benches | |
| ota compare | 9 s | biquad benches | |
| biquad benches in all | 858 s | biquad benches | 960 s |
| total | 1814 s | | 3480 s |

The DRC, LVS and extraction time is the sum of the three times that signoff
prints, which ran beside the spec check, so the biquad stage took 1423 s
in all. The two ota stages on this run took 68 s and 9 s, a ratio of 7.6
for the whole command.

## Stage times with the bias, vcm, logic and park cells

`.ci/run` on a clean clone of e1df956, with an empty HOME, CI=true, no
stdin and `taskset -c 2,3`, passed in 2164 s. Other work shared the
machine's other cores.

| stage | e1df956 | plan group | group's budget |
|---|---|---|---|
| install and tests | 185 s | pytest, layout check | 240 s |
| sizing | 12 s | install and build | 300 s |
| layout | 11 s | install and build | |
| layout check | 18 s | pytest, layout check | |
| khotile cells | 70 s | khotile cells | 360 s |
| biquad, DRC, LVS and extraction of the five cells | 198 s | biquad DRC, LVS, extraction | 480 s |
| biquad, spec | 982 s | | |
| of it the other benches | 853 s | biquad benches | 960 s |
| of it mismatch and noise | 129 s | mismatch (40 seeds) and noise | 300 s |
| biquad, faults | 565 s | signoff faults | 840 s |
| ota bench, extracted, schematic and compare | 77 s | biquad benches | |
| bias bench, extracted, schematic and compare | 37 s | biquad benches | |
| vcm bench, extracted, schematic and compare | 9 s | biquad benches | |
| biquad benches in all | 976 s | biquad benches | 960 s |
| total | 2164 s | | 3480 s |

The group "biquad benches" is 16 s over its budget, and it was 3 s over
before the bias and vcm benches came in. Its time is mostly the spec
check on the schematic, 853 s here against 772 s in the run of 791f92a
above, with the machine's other cores busy in both, while the two new
benches add 46 s. The
run is well inside the 58 minutes of the plan. Once the block is laid
out, every bench runs on the extracted block and the group must be
planned again from the ratios below.

## The OTA unit's bench, extracted and on the schematic

The OTA unit is the first extracted cell, so its bench is timed on its own
to plan the block's extracted benches. Both runs are
`signoff sim signoff/bpf_biquad.toml ota` at the nine corners, one on the
extracted unit (RC extraction, 2,300 lines of netlist) and one with
`--schematic`, under `taskset -c 2,3`. The ngspice time of each run is the
one that benches/ota_run.py writes into its run folder (seconds.txt).

| run | command on two cores | ngspice per corner | ngspice, nine corners |
|---|---|---|---|
| extracted | 54 s | 8.8 to 11.0 s | 89.0 s |
| schematic | 8 s | 0.8 to 1.1 s | 8.2 s |
| ratio | 6.8 | about 10 | 10.9 |

The command's time holds signoff's extraction and set-up, about 5 s, which
the schematic run does not need, so the ngspice ratio, 10.9, is the one to
plan with. The block holds eight units, the capacitor array and the small
cells, so its extracted netlist is at least eight times the unit's. If its
benches ran 10.9 times as long as on the schematic, the 442 s that the
spec check now takes on two cores would grow past an hour, four times the
16 minutes of the plan's "biquad benches", and the faults likewise. The
block's issue must therefore measure its own ratio before it plans the CI
stages, and may need parasitics of capacitance alone for the benches that
do not set a margin. The unit was not timed with capacitance alone.

Before the bench put 10 Tohm on every node, one extracted run at tt took
44 s, because each operating point went through failed gmin and source
stepping into the transient fallback (design review O5).

## The bias and vcm benches, extracted and on the schematic

The bias and vcm_ref cells are measured alone, as the OTA unit is, with
`signoff sim signoff/bpf_biquad.toml bias` and `vcm` at the nine corners,
on the extracted cell (RC extraction) and with `--schematic`, under
`taskset -c 6,7`. The ngspice time is the sum of the run folders'
seconds.txt.

| bench | run | command on two cores | ngspice per corner | ngspice, nine corners |
|---|---|---|---|---|
| bias | extracted (1,962 lines) | 41 s | 5.6 to 7.9 s | 59.6 s |
| bias | schematic | 8 s | 0.6 to 0.9 s | 5.8 s |
| vcm | extracted (870 lines) | 10 s | 0.6 to 1.0 s | 6.8 s |
| vcm | schematic | 6 s | 0.3 to 0.4 s | 2.7 s |

The extracted bias runs 10.2 times as long as its schematic, close to the
OTA unit's 10.9. The vcm bench first ran a 20 ms transient to let the
hold settle. On the extracted cell that took 2 to 120 s a corner, and over
four minutes at hot_current, so it now takes the settled power-down level
from an operating point with pd high and runs the transient for 5 us
only. A test holds that operating point to the 20 ms transient of the
schematic within 0.3 mV.

The four new stages add about 65 s to the group "biquad benches", which
the OTA unit had already filled (963 s of 960 s in the last run before
them).

## Time per run

| run | bench | corner | CPU s, before, 2 cores | wall s, before, 2 cores | CPU s, after, 2 cores | wall s, after, 2 cores | CPU s, before, 1 core | wall s, before, 1 core | CPU s, after, 1 core | wall s, after, 1 core |
|---|---|---|---|---|---|---|---|---|---|---|
| spec | ac | cold_headroom | 95.7 | 98.3 | 21.3 | 21.3 | 99.9 | 102.9 | 23.4 | 24.2 |
| spec | ac | cold_linearity | 64.3 | 64.4 | 19.2 | 19.8 | 65.5 | 67.5 | 28.6 | 30.0 |
| spec | ac | fast_rc | 51.6 | 51.6 | 14.9 | 14.9 | 50.4 | 51.8 | 14.8 | 15.2 |
| spec | ac | fs_cold | 99.0 | 99.0 | 26.6 | 26.6 | 97.2 | 100.0 | 22.7 | 23.6 |
| spec | ac | hot_current | 24.3 | 25.0 | 17.9 | 18.4 | 27.1 | 27.9 | 16.9 | 17.4 |
| spec | ac | hot_leakage | 25.4 | 25.5 | 14.8 | 14.8 | 22.5 | 23.1 | 15.6 | 16.1 |
| spec | ac | sf_hot | 25.3 | 26.1 | 17.0 | 17.5 | 23.0 | 23.7 | 18.2 | 18.9 |
| spec | ac | slow_rc | 23.5 | 23.5 | 16.1 | 16.5 | 23.7 | 24.4 | 15.9 | 16.3 |
| spec | ac | tt | 23.7 | 24.4 | 15.7 | 15.7 | 24.2 | 25.0 | 16.2 | 16.7 |
| spec | dutycycle | cold_headroom | 47.6 | 47.7 | 45.3 | 45.3 | 47.1 | 48.4 | 50.4 | 52.0 |
| spec | dutycycle | cold_linearity | 49.9 | 51.3 | 48.5 | 49.7 | 50.1 | 51.6 | 50.0 | 51.5 |
| spec | dutycycle | fast_rc | 56.6 | 58.1 | 58.8 | 60.6 | 57.8 | 59.4 | 57.7 | 59.5 |
| spec | dutycycle | fs_cold | 58.0 | 58.1 | 54.6 | 54.6 | 55.6 | 57.1 | 58.3 | 60.1 |
| spec | dutycycle | hot_current | 50.7 | 50.8 | 51.9 | 52.0 | 50.0 | 51.4 | 52.3 | 54.0 |
| spec | dutycycle | hot_leakage | 52.7 | 52.8 | 52.7 | 54.2 | 58.5 | 60.4 | 56.0 | 57.7 |
| spec | dutycycle | sf_hot | 43.0 | 44.2 | 42.1 | 42.1 | 46.1 | 47.5 | 42.1 | 43.3 |
| spec | dutycycle | slow_rc | 44.5 | 44.6 | 46.5 | 46.6 | 47.1 | 48.6 | 42.5 | 43.7 |
| spec | dutycycle | tt | 50.8 | 52.2 | 52.2 | 53.9 | 53.0 | 54.5 | 47.5 | 48.9 |
| spec | supply | cold_headroom | 19.5 | 20.1 | 19.6 | 19.7 | 17.5 | 18.0 | 17.9 | 18.4 |
| spec | supply | cold_linearity | 10.3 | 10.7 | 12.0 | 12.4 | 11.3 | 11.7 | 11.3 | 11.7 |
| spec | supply | fast_rc | 9.7 | 9.9 | 11.9 | 12.3 | 9.7 | 9.9 | 11.2 | 11.6 |
| spec | supply | fs_cold | 16.7 | 17.2 | 17.3 | 17.4 | 17.5 | 18.1 | 16.1 | 16.5 |
| spec | supply | hot_current | 3.8 | 3.9 | 4.8 | 5.0 | 3.7 | 3.8 | 3.6 | 3.8 |
| spec | supply | hot_leakage | 3.6 | 3.7 | 3.9 | 4.1 | 3.5 | 3.6 | 3.6 | 3.8 |
| spec | supply | sf_hot | 3.8 | 3.9 | 4.5 | 4.5 | 4.1 | 4.3 | 3.9 | 4.0 |
| spec | supply | slow_rc | 3.6 | 3.7 | 4.2 | 4.4 | 3.5 | 3.6 | 3.9 | 4.0 |
| spec | supply | tt | 3.6 | 3.8 | 4.4 | 4.6 | 3.6 | 3.7 | 4.0 | 4.2 |
| spec | thd | cold_headroom | 101.2 | 101.2 | 19.0 | 19.6 | 96.4 | 99.0 | 19.7 | 20.3 |
| spec | thd | cold_linearity | 56.5 | 58.2 | 19.9 | 19.9 | 58.4 | 60.1 | 19.6 | 20.2 |
| spec | thd | fast_rc | 52.0 | 53.6 | 15.7 | 16.2 | 46.7 | 48.0 | 15.7 | 16.1 |
| spec | thd | fs_cold | 82.3 | 82.3 | 19.3 | 19.8 | 85.2 | 87.7 | 18.5 | 19.0 |
| spec | thd | hot_current | 20.8 | 20.9 | 16.3 | 16.3 | 20.2 | 20.8 | 16.3 | 16.7 |
| spec | thd | hot_leakage | 18.5 | 19.1 | 17.2 | 17.8 | 18.3 | 18.8 | 16.2 | 16.8 |
| spec | thd | sf_hot | 19.6 | 20.1 | 19.0 | 19.1 | 19.2 | 19.8 | 16.5 | 17.0 |
| spec | thd | slow_rc | 19.7 | 20.3 | 16.8 | 17.4 | 19.6 | 20.1 | 16.5 | 17.0 |
| spec | thd | tt | 18.2 | 18.8 | 15.6 | 16.1 | 18.1 | 18.7 | 15.4 | 15.9 |
| doubled_bias_mirror | ac | cold_headroom | 89.7 | 92.2 | 22.2 | 22.9 | 90.4 | 93.0 | 23.6 | 24.3 |
| doubled_bias_mirror | ac | cold_linearity | 70.3 | 72.6 | 22.9 | 23.8 | 66.5 | 87.4 | 20.4 | 21.0 |
| doubled_bias_mirror | ac | fast_rc | 47.2 | 48.5 | 15.1 | 15.6 | 51.7 | 53.3 | 13.6 | 14.0 |
| doubled_bias_mirror | ac | fs_cold | 85.8 | 86.1 | 18.1 | 18.2 | 88.0 | 90.5 | 17.8 | 18.3 |
| doubled_bias_mirror | ac | hot_current | 24.1 | 24.9 | 18.3 | 18.6 | 24.9 | 26.6 | 17.6 | 18.2 |
| doubled_bias_mirror | ac | hot_leakage | 21.1 | 21.3 | 14.7 | 15.2 | 21.4 | 22.0 | 15.5 | 16.0 |
| doubled_bias_mirror | ac | sf_hot | 22.9 | 22.9 | 15.5 | 15.6 | 22.6 | 23.3 | 16.7 | 17.2 |
| doubled_bias_mirror | ac | slow_rc | 21.3 | 21.3 | 14.8 | 14.9 | 22.3 | 22.9 | 14.8 | 15.2 |
| doubled_bias_mirror | ac | tt | 22.6 | 22.8 | 17.2 | 17.3 | 23.4 | 24.1 | 15.7 | 16.2 |
| pd_gate_tied_on | supply | cold_headroom | 12.4 | 12.4 | 13.8 | 14.3 | 12.6 | 12.9 | 13.0 | 13.3 |
| pd_gate_tied_on | supply | cold_linearity | 7.4 | 7.7 | 8.1 | 8.4 | 7.6 | 7.9 | 7.5 | 7.7 |
| pd_gate_tied_on | supply | fast_rc | 6.9 | 7.1 | 7.4 | 7.7 | 6.8 | 7.0 | 6.6 | 6.8 |
| pd_gate_tied_on | supply | fs_cold | 11.3 | 11.7 | 12.2 | 12.6 | 11.8 | 12.1 | 11.7 | 12.0 |
| pd_gate_tied_on | supply | hot_current | 2.6 | 2.7 | 2.8 | 2.9 | 2.7 | 2.8 | 2.7 | 2.8 |
| pd_gate_tied_on | supply | hot_leakage | 2.6 | 2.7 | 2.9 | 3.0 | 2.6 | 2.7 | 2.7 | 2.8 |
| pd_gate_tied_on | supply | sf_hot | 3.1 | 3.1 | 3.1 | 3.2 | 3.0 | 3.1 | 3.0 | 3.1 |
| pd_gate_tied_on | supply | slow_rc | 2.8 | 2.9 | 2.9 | 3.0 | 2.7 | 2.8 | 2.8 | 2.9 |
| pd_gate_tied_on | supply | tt | 2.7 | 2.8 | 2.7 | 2.8 | 2.5 | 2.6 | 2.5 | 2.6 |
| removed_startup | dutycycle | cold_headroom | 36.0 | 36.1 | 29.1 | 29.9 | 36.3 | 74.8 | 28.9 | 29.6 |
| removed_startup | dutycycle | cold_linearity | 33.7 | 33.9 | 31.3 | 31.5 | 34.6 | 71.2 | 29.8 | 30.6 |
| removed_startup | dutycycle | fast_rc | 32.0 | 32.1 | 40.9 | 41.2 | 35.8 | 36.9 | 31.5 | 32.4 |
| removed_startup | dutycycle | fs_cold | 32.7 | 32.8 | 31.5 | 31.5 | 34.3 | 35.2 | 31.3 | 32.2 |
| removed_startup | dutycycle | hot_current | 30.7 | 30.8 | 28.9 | 29.0 | 33.9 | 52.1 | 28.0 | 28.8 |
| removed_startup | dutycycle | hot_leakage | 32.7 | 32.8 | 29.3 | 29.3 | 32.4 | 33.3 | 29.8 | 30.6 |
| removed_startup | dutycycle | sf_hot | 27.8 | 27.8 | 28.4 | 28.4 | 32.2 | 33.2 | 26.3 | 27.0 |
| removed_startup | dutycycle | slow_rc | 27.9 | 28.3 | 28.3 | 29.2 | 29.7 | 30.6 | 28.7 | 29.5 |
| removed_startup | dutycycle | tt | 29.6 | 30.6 | 28.7 | 28.8 | 36.6 | 37.9 | 29.6 | 30.5 |

## The cells-extracted run and the RC netlists

`make cells-extracted` (scripts/cells_extracted.py) runs the ac testbench at
the nine corners on bpf_biquad with the extracted netlists of ota_unit,
bias, vcm_ref, logic and park. CI does not run it; the committed values
are checked by tests/sizing/test_extracted.py. With capacitance only it
took 407 s and 472 s in two runs with `-j 6` here, with other work on
the machine, and 1068 s on two cores (`taskset -c 4,5`, `-j 2`) while a
CI run used two other cores; all three wrote the same values.

With the RC netlists, each corner's first operating point failed dynamic
gmin stepping, true gmin stepping and source stepping, and then converged
in ngspice's transient fallback. The runs below took one deck at tt with
code 4 only (one operating point and one AC sweep of both copies), one
ngspice process each, on the 8-core machine with 8 to 10 other processes
running. f0 lies on the testbench's grid and reads 3.0887 MHz unloaded and
2.7489 MHz loaded in every run that finished.

| deck at tt, code 4 | operating point | time | Q unloaded | Q loaded |
|---|---|---|---|---|
| capacitance only | gmin stepping | 37 s | 2.3527 | 3.0204 |
| RC, the testbench as it is | gmin and source stepping fail, transient fallback | 560 s | 2.3544 | 3.0272 |
| RC, `.nodeset` on 428 nodes from the capacitance-only operating point | the same | 659 s | | |
| RC, `.option klu` | the same | 139 s | | |
| RC, `.option itl1=1000` | still in the first Newton iteration after 320 s of CPU; stopped | | | |
| RC, `optran 0 0 0 100n 10u 0` | transient at once | 142 s | 2.3555 | 3.0271 |
| RC for bias only, the others capacitance only | gmin stepping | 50 s | | |
| RC for vcm_ref only | gmin stepping | 48 s | | |
| RC for logic only | gmin stepping | 55 s | | |
| RC for park only | gmin stepping | 43 s | | |
| RC for ota_unit only | gmin and source stepping fail | over 400 s, time-out | | |

The stall comes with the RC netlist of ota_unit (1281 resistors and 549
nodes, 16 instances in the testbench's two copies of the block). The same
netlist converges in the ota testbench, with its bias from ideal sources,
in 20 s at tt (`signoff sim` with parasitics = "rc"). What in the block
makes the stepping fail was not found. The 10 Tohm shunt is on every node
in all of these runs, and no node of the RC netlist of ota_unit is held
by gates alone.

The mend is in the run, not in the netlists: with `--parasitics rc`
(`make cells-extracted PARASITICS=rc`), the script writes a copy of the
ac testbench whose control section starts with `optran 0 0 0 100n 10u 0`,
so ngspice skips the stepping that fails and finds each operating point by
a 10 us transient at once. The testbench itself is unchanged for the
schematic runs, where gmin stepping converges in seconds. RC moved Q at
code 4 by 0.12 % unloaded and 0.22 % loaded against capacitance only.

That is not yet enough for the whole run. `make cells-extracted
PARASITICS=rc JOBS=6` took 1.6 to 1.8 minutes for each of codes 0 to 2 at
tt and hot_current, but the transient operating point of code 3 at tt
and hot_current, code 1 at cold_headroom and code 0 at slow_rc, fast_rc
and cold_linearity had not finished 10 to 15 minutes later, and the run
was stopped after 16 minutes. So the committed run
(doc/cells_extracted/) is capacitance only, and says so; the row-level
effect of RC, 0.2 % on Q at tt against margins of 3 % or more on the
targets, is the one figure of the attempt.

## Stage times with the re-size on the extracted cells

`.ci/run` on a clean clone of afab108, with an empty HOME, CI=true, no
stdin and `taskset -c 2,3`, passed in 2832 s, with the biquad's run
ending in SIGNOFF OPEN. A cells-extracted run on cores 4 and 5 and a
pytest run on cores 0 and 1 shared the machine for most of it.

| stage | afab108 | plan group | group's budget |
|---|---|---|---|
| install and tests | 263 s | pytest, layout check | 240 s |
| sizing | 34 s | install and build | 300 s |
| layout | 14 s | install and build | |
| layout check | 26 s | pytest, layout check | |
| khotile cells | 79 s | khotile cells | 360 s |
| biquad, DRC, LVS and extraction of the five cells | 282 s | biquad DRC, LVS, extraction | 480 s |
| biquad, spec | 1320 s | | |
| of it the other benches | 1165 s | biquad benches | 960 s |
| of it mismatch and noise | 155 s | mismatch (40 seeds) and noise | 300 s |
| biquad, faults | 666 s | signoff faults | 840 s |
| ota, bias and vcm benches with their compares | 148 s | biquad benches | |
| biquad benches in all | 1313 s | biquad benches | 960 s |
| total | 2832 s | | 3480 s |

Two groups are over their budgets. "pytest, layout check" took 289 s of
240 s: pytest alone on cores 0 and 1 took 236 s for tests/sizing,
tests/benches and tests/scripts, of which the sizing fixture, the
caparray bench's two drawn copies and the figures-before check take
about 40 s each. "biquad benches" took 1313 s of 960 s, against 976 s at
e1df956. From the file times of the run folders (scripts/bench_time.py
with `--jobs 2`), the duty-cycle bench took about 804 s of the spec
check, ac 192 s, thd 133 s and supply 32 s; the duty-cycle bench took
459 s in the study above. Why the duty-cycle bench runs longer on the new
sizes was not studied. The whole run stays inside the 58 minutes of the
plan.

## The extracted block's testbenches

The block's testbenches run on its extraction, and the first runs of the
ac testbench at tt took far longer than on the schematic. The runs below
were made by hand from the decks that `signoff sim` leaves, one ngspice
process each (`ngspice -b`, one thread), on the 8-core machine with other
work on it, so a time can be up to twice its CPU time. Each deck holds the
ac testbench's two copies of the block at code 4 and tt.

| netlist and options | analysis | time |
|---|---|---|
| RC, rshunt, Sparse (the testbench as it was) | the ac testbench, eight codes | over 30 min, signoff's time-out, still in gmin stepping |
| RC, gshunt and KLU | operating point | every stepping failed, stopped at 15 min |
| capacitance only, rshunt, Sparse | operating point, then AC | 50 s and 59 s, 868 iterations each |
| capacitance only, rshunt, Sparse, nodeset from the solution | operating point, 12 iterations | 43 s |
| capacitance only, rshunt, KLU, the same nodeset | operating point | 13 s |
| capacitance only, KLU, the same nodeset, no shunt | operating point | 0.6 s |
| capacitance only, KLU, no shunt, no nodeset | operating point | singular at the array's centre dummy, every stepping failed |
| capacitance only, gshunt, Sparse | operating point | 32 s |
| capacitance only, gshunt, KLU | operating point, 602 iterations | 35 s |
| capacitance only with fingers merged, gshunt, KLU | operating point, 746 iterations | 9.7 s |
| capacitance only with fingers merged, rshunt, Sparse | operating point, 877 iterations | 10.0 s |

Three things set the time. rshunt costs about 12 s at every analysis of
the raw extraction, whatever the solver, and the ac testbench makes one
analysis per code. The extraction writes one MOS device per
finger, 1,554 for the block, and evaluating them is most of each
iteration, so ``make merged`` writes each group of identical parallel
fingers as one device with m (402 in all). And the RC netlist's operating point is not found with the
testbenches' shunt of 1e-13 S: the source nodes of the pair segments that
the code turns off are held by leakage alone and split into pieces
joined by 1 to 2 mohm (design review E1). The block is therefore judged on the merged capacitance
extraction, and the RC row stays open (layout:bpf_biquad_rc in
signoff/pending).

The shunt matters in the other direction in a transient. The first
0.52 ms of the duty-cycle transient (supply ramp and the first wake) took:

| netlist | rshunt, Sparse | gshunt, KLU |
|---|---|---|
| schematic | 44 s, 1,772 time points, 8,725 iterations | over 10 min, stopped |
| merged extraction | 48 s, 1,940 time points, 8,285 iterations | over 10 min, stopped |

On the merged netlist the shunt costs nothing measurable: an operating
point takes 10.0 s with rshunt and Sparse, 877 iterations, against 9.7 s
with gshunt and KLU. gshunt with KLU also failed every stepping on the
schematic at tt and code 2, and ngspice has no noise analysis with KLU, so
every testbench keeps rshunt and Sparse, as on the schematic.

A second simulation of the ac testbench at tt on the merged and on the
raw capacitance extraction gave the same f0 and Q at all eight codes,
loaded and unloaded, to 1 part in 1e5 (f0 at code 0 loaded 0.89917 and
0.89918 MHz, Q at code 4 loaded 2.8317 on both). The merged run took
2.0 minutes and the raw one 5.5.

## The plan for the extracted block

The OTA unit's own bench ran 10.9 times as long extracted (RC) as on its
schematic, which planned the block's benches at over an hour. On the
merged capacitance extraction the ratio is far smaller, because the
merged netlist holds as many devices as the schematic (402 against about
410) and each iteration costs about the same (5.8 against 5.0 ms in the
duty-cycle transient above). One `signoff run signoff/bpf_biquad.toml
-j 6` on this layout, on the 8-core machine with other work on it, took
for the spec check 1,218 s, of which:

| bench | time per corner on the extraction, from its run folder's file times | on the schematic, before |
|---|---|---|
| ac | 61 to 137 s | 43 s |
| dutycycle | 413 to 722 s | about 180 s |
| supply | 20 to 27 s | about 7 s |

The duty-cycle bench is most of it, and it runs twice, in the spec check
and in the fault removed_startup, which is cheaper because the block
never wakes. With every corner, code, row and fault kept, the biquad's
run on two cores comes to about 60 minutes for the spec check and about
25 for the faults, and the whole of .ci/run to about 100 minutes: over the
plan's 58 minutes and within the 120 minutes that a run may take. The
run on a clean clone is below. No corner, code, row or fault was dropped to shorten it; the next
place to win time back is the duty-cycle transient on the extraction,
which takes about 2.5 times its schematic's and was not studied further.

## Stage times with the extracted block

`.ci/run` on a clean clone of 433eb77, with an empty HOME, CI=true, no
stdin and `taskset -c 2,3`, passed in 4,905 s. Both configurations ended
in SIGNOFF PASS. A study of the RC netlists ran on cores 4 and 5 for most
of the run.

| stage | time | plan group | group's budget |
|---|---|---|---|
| install and tests | 442 s | pytest, layout check | 240 s |
| sizing | 61 s | install and build | 300 s |
| layout | 25 s | install and build | |
| layout check | 30 s | pytest, layout check | |
| khotile cells | 99 s | khotile cells | 360 s |
| merged netlist | 27 s | biquad DRC, LVS, extraction | 480 s |
| biquad, DRC, LVS and extraction of the block and five cells | 359 s | biquad DRC, LVS, extraction | |
| biquad, spec | 2228 s | | |
| of it mismatch and noise | 241 s | mismatch (40 seeds) and noise | 300 s |
| biquad, faults (three spec faults, four layout-check faults) | 1438 s | signoff faults | 840 s |
| ota, bias and vcm benches with their compares | 196 s | biquad benches | |
| biquad benches in all | 2183 s | biquad benches | 960 s |
| total | 4905 s | | 3480 s |

Three groups are over their budgets. The benches and the faults run on the
block's extraction now, and the duty-cycle bench is most of both. Of the
faults, removed_startup took 1412 s, doubled_bias_mirror 441 s and
pd_gate_tied_on 75 s, from their own logs. The tests took 442 s against
263 s on afab108; the new tests of this issue take under a second, and
the rest was not studied. The run stays within the 120 minutes that a run
may take, with every corner, code, row and fault kept.
