# khotile

khotile is a Tcl library for Magic that tiles a few hand-drawn leaf cells into
analog primitives on IHP SG13G2: a segmented common-centroid ABBA pair, an
interdigitated ratioed mirror with end dummies and an optional cascode row
in the same pattern, closed p+ and n-well tap
rings, a common-centroid capacitor array of cap_cmim units with a ring of
units around it, and strings of rppd strips with a dummy at each end. Its
first block is bpf_biquad, the tunable gm-C bandpass biquad of a class-1
agile filter at 3.3 V, laid out from these primitives (see doc/bpf_biquad.rst).

The leaves are .mag files in leaves/, drawn by hand: a finger and its dummy
for every transistor size that the biquad's sizing picks, the tap tiles, the
unit capacitor and one rppd strip for each resistor size of the netlists.
The primitives place instances of them, add the metal straps and write one
.mag per primitive into build/layout, together with a manifest
(build/layout/manifest.json) that records each primitive's kind, bounding
box, finger or unit order and nets. The test cells below are built from them
and judged by `signoff`. The library is described in doc/khotile.rst.

The biquad is sized by the Python package in sizing/. It reads a table of the
hv devices, rppd and cap_cmim at the nine corners of the specification
(sizing/data, written by ngspice sweeps of the kit's models), chooses the
leaves and finger counts, the core resistor, the capacitor counts and the vcm
divider, and predicts f0 and Q at every code and corner with a linear model of
the loop. The leaves of the bias and mirrors are chosen for matching: a table
of the kit's mismatch coefficients (sizing/data/mismatch.csv) gives the
predicted spread of f0 and Q under mismatch, and the code also estimates the
input-referred noise. It writes the SPICE parameters of the netlists (netlists/sizes.spice)
and a report with the plan's budget table (doc/sizing.md).

## Set-up on a fresh machine

You need root (or sudo) for the Debian packages. Run the main job, which builds
every layout from source and runs `signoff run` on every configuration:

    bash scripts/install.sh && make all

Run the tests:

    bash scripts/install.sh && make test

scripts/install.sh installs Tcl, make, patch, rsync, git, Python 3 with NumPy, SymPy
and pytest from Debian and stops with a message if a tool below is missing.
These tools cannot come from a package registry and must already be on PATH:

| tool | used for |
|---|---|
| Magic 8.3 | reading the leaves and writing .mag and GDS |
| KLayout, netgen, ngspice | DRC, LVS and simulation, run by signoff |
| signoff | the sign-off of every configuration |
| IHP SG13G2 kit | under $PDK_ROOT/ihp-sg13g2 (default /opt/pdk) |

`signoff` is the project's sign-off tool. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is
listed in signoff/pending, which is not a sign-off.

## Make targets

| target | what it does |
|---|---|
| `make layout` | draws every test cell, the cells ota_unit, bias, vcm_ref, logic and park and the block bpf_biquad from layout/*.tcl into build/layout (.mag, .gds, manifest), one Magic session per cell, and adds EXTBlock over every rppd of the GDS |
| `make check` | `make layout`, then the layout check (end dummies, closed rings, ABBA centroids, the capacitor array's centroids and ring, and the dummy strips and ring of a resistor string) on every test cell and on the primitives of the block's cells; in a cell of bare leaves it checks that each leaf named is placed |
| `make pictures` | `make layout`, then draws doc/ota_unit.png, bpf_biquad.png, bias.png, vcm_ref.png, logic.png and park.png from their GDS |
| `make test` | runs the khotile tests in tests/ with tcltest, and the sizing, bench, script and layout-check tests in tests/sizing, tests/benches, tests/scripts and tests/checks with pytest |
| `make figures-before` | reruns the decks of before the cost cuts (tests/cases/benches) and writes the figures that the tests hold the testbenches to (tests/cases/benches/figures_before.json); the tests ask for it when the netlist or a testbench script changes |
| `make sizing` | writes netlists/sizes.spice and doc/sizing.md from the committed device tables |
| `make devices` | rebuilds the device tables in sizing/data with ngspice (one thread per run), and the mismatch table |
| `make mismatch` | rebuilds only the mismatch table (sizing/data/mismatch.csv) from the kit's mismatch libraries |
| `make unit-figures` | `make layout`, then the ota bench at every corner on the extracted OTA unit and the caparray bench at tt on the extracted array, whose figures the sizing reads (sizing/data/extracted.csv); `JOBS=N` sets the cores (2 by default) |
| `make cells-extracted` | `make layout`, then the ac bench of bpf_biquad at the nine corners with ota_unit, bias, vcm_ref, logic and park extracted (capacitance only by default) and the array's wiring on bp and lp; writes doc/cells_extracted/table.md and values.csv; `JOBS=N` as above, `PARASITICS=rc` for the RC netlists |
| `make merged` | `make layout`, then the block's capacitance extraction by `signoff extract` (signoff/bpf_biquad_raw.toml) with each group of identical parallel fingers written as one device with m (scripts/merge_fingers.py), into build/merged/bpf_biquad.spice, which the block's benches simulate |
| `make top-wiring` | `make merged`, then the extraction of ota_unit and park and the wiring capacitance of the top's routes on bp and lp (scripts/net_wiring.py), written to sizing/data/top_wiring.csv for the sizing |
| `make signoff` | `make layout` and `make merged`, then `signoff run` on signoff/khotile.toml and signoff/bpf_biquad.toml |
| `make all` | the same as `make signoff` |

.ci/run does the set-up, the tests, the sizing, the layout, the layout check
and the sign-off of the khotile cells and of the biquad in that order, prints
signoff/pending and ends with the time of each stage and of each group of the
plan's CI budget on two cores. The biquad's sign-off counts toward the groups
"biquad benches", "mismatch (40 seeds) and noise" and "signoff faults" with
the times that signoff prints for spec and faults. The mismatch and noise
share of the spec time is estimated from the file times of their run folders
(scripts/bench_time.py). Its sizing stage fails if `make sizing` changes a committed
file. doc/ci.md gives the time of every bench and fault and what was done to
cut it.

## Test cells

| cell | contents | schematic |
|---|---|---|
| kt_pair_n | an NMOS pair segmented as the OTA unit's (2, 1, 2 and 4 unit pairs), drawn with the 0.15 x 2.30 um finger, in a p+ ring | netlists/kt_pair_n.spice |
| kt_mirror_n | the 2:1:2:4 NMOS tail mirror in a p+ ring | netlists/kt_mirror_n.spice |
| kt_mirror_p | a 1:1 PMOS load mirror in an n-well ring | netlists/kt_mirror_p.spice |
| kt_pair_iso | the same pair in an iso ring (p+ body ring on pw inside an n-well ring on vdd over nBuLay) | netlists/kt_pair_iso.spice |
| kt_leaf_pair, kt_leaf_core, kt_leaf_tail, kt_leaf_corep, kt_leaf_mirp, kt_leaf_mirn, kt_leaf_switch, kt_leaf_pswitch, kt_leaf_hold, kt_leaf_bcp, kt_leaf_startp, kt_leaf_bcn | one cell for each finger size of the block: two fingers with both end dummies in a ring | netlists/kt_leaf_*.spice |
| kt_caparray | C1 (8 units on bp) and C2 (24 units on lp) in one common-centroid array with a ring of 32 units on vcm, each split between vdd and vss as the sizing says | netlists/kt_caparray.spice |
| kt_rstring_core, kt_rstring_div, kt_rstring_lead | the core resistor, the vcm divider and a lead resistor as rppd strings | netlists/kt_rstring_*.spice |
| kt_mirror_casc_p, kt_mirror_casc_n | the OTA unit's pmos and nmos wide-swing cascode load mirrors, a mirror row and a cascode row each, in an n-well and a p+ ring | netlists/kt_mirror_casc_*.spice |

signoff/khotile.toml lists them, with four layout faults that the layout
check must catch, and the benches caparray, mirror and pair of the rows
cap_ratio, mirror_ratio and pair_offset. DRC, LVS and extraction pass on
all twenty-two, and at the three khotile corners cap_ratio holds at worst
0.230 % (fast) against 0.5 %, mirror_ratio 0.0185 % (fast) against 1 % and
pair_offset 8.7e-5 mV (slow) against 0.5 mV, so the run ends in SIGNOFF
PASS. The stretch row mirror_sigma is printed unmet, 6.01 % against 0.5 %
over 40 seeds, and stays in signoff/pending. The areas that it reports are
1291.6 um2 for kt_pair_n, 416.75 um2 for kt_mirror_n, 237.98 um2 for
kt_mirror_p, 2082.6 um2 for kt_pair_iso, 487.58 um2 for kt_mirror_casc_p,
395.51 um2 for kt_mirror_casc_n and 10,441 um2 for kt_caparray;
doc/khotile.rst gives the others (`signoff run signoff/khotile.toml`, the
stage "khotile cells" of .ci/run).

To look at a layout as a reviewer would, render its GDS to a picture with
KLayout's module, for example
`python3 scripts/render.py build/layout/kt_caparray.gds kt_caparray.png`.

The three resistor strings are judged from the GDS that `make layout` writes,
because Magic leaves EXTBlock out of its own GDS and an rppd without it is no
device in the kit's LVS; layout/extblock.py adds it.

The benches of the test cells, each on the extracted cells at the three
khotile corners:

| bench | figures | what it does |
|---|---|---|
| caparray | ratio_err_pct, once for each capacitor | each capacitor of kt_caparray driven alone at 1 MHz, its capacitance per unit against the mean per unit |
| mirror | ratio_err_pct, the worst output, once a run; dev_* and ratio_err_*_pct for each output | each ratioed mirror's first drain diode-connected and driven, every other drain held at its voltage, each output against its drawn ratio; signoff runs it with 40 seeds for mirror_sigma |
| pair | offset_mv, once for each of ten instances | the input at which the drain currents are equal, drains held at one voltage, for kt_pair_n and kt_pair_iso with all segments on and each segment alone |

## bpf_biquad

The biquad's schematic is netlists/bpf_biquad.spice, and its layout is
layout/bpf_biquad.tcl, which places eight ota_unit, bias, vcm_ref, logic,
park, kt_caparray and the two lead resistors and wires them (doc/bpf_biquad.rst,
Block layout). signoff/bpf_biquad.toml passes DRC and LVS of the top and
judges every row of the specification on the block's capacitance extraction
with its parallel fingers merged (`make merged`), at the nine corners. The
RC extraction found no operating point with the testbenches' shunt, so that
row stands in signoff/pending (design review E1). The testbenches are plain
ngspice decks in benches/:

| bench | figures | what it does |
|---|---|---|
| ac | f0_code0_mhz to f0_code7_mhz, q_code0 to q_code7 | AC at every code, unloaded and at the full port load; benches/ac.py reads f0 at the peak and Q from the -3 dB points |
| supply | idd_code7_ua, idd_pd_ua | supply current at code 7, and after a transient from code 7 into power-down |
| thd | thd_pct, once for each of codes 0, 4 and 7 | 200 mVpp differential at f0, the second to fifth harmonic of bp - vcm over six whole periods after eleven to settle; benches/thd.py |
| dutycycle | wake_us, once for each of five wake-ups | supply ramp with pd high, four enables at 1 kHz at codes 0, 7, 4 and 0, and one enable at code 0 from the power-down operating point, each with a tone at its code's f0 for 15 us; benches/dutycycle.py finds when the envelope last enters 1 dB of its own settled level |
| op | node voltages and bias currents | operating point at code 4 on the schematic, for the block description and the tests; its device probes need the schematic, so signoff does not run it |
| mismatch | f0_mhz, q_code4, f0_code0_mhz, f0_code7_mhz | AC at codes 4, 0 and 7 at the full port load, run by signoff with 40 mismatch seeds at tt for the stretch row f0_spread; benches/mismatch.py |
| noise | vn_in_uvrms, vn_out_uvrms and the share of each device group | input-referred noise of bp - vcm from f0/2 to 2 f0 at code 4, at the full port load; benches/noise.py |

The five cells of the block are laid out ahead of the top, each by its own script in layout/:
ota_unit, the OTA unit that the block places eight times, and the bias,
vcm_ref, logic and park cells. ota_unit is built from a segmented ABBA
pair in an iso ring, the switched 2:1:2:4 tail mirror with its four
switches, and the three cascode load mirrors, wired in Metal3 and Metal4
by khotile/route.tcl. bias holds the core's pmos mirror in four
interdigitated rows, the core rows and resistor, and the tail reference;
vcm_ref the divider, its switches and the hold under the decoupling;
logic the hv inverters and nors; park the four park switches.
signoff/bpf_biquad.toml lists each as a cell of its own, so `signoff run`
passes its DRC, LVS and extraction against its subcircuit of
netlists/bpf_biquad.spice. No row of the specification reads these cells
alone, so `signoff run` does not run their benches; `signoff sim
signoff/bpf_biquad.toml BENCH` runs one on the extracted cell at the nine
corners:

| bench | figures | what it does |
|---|---|---|
| ota | gm, lag and gout at codes 0, 4 and 7; cin_inp_ff, cin_inn_ff; the wiring of dp, dm, x and out | the unit alone, biased by the block's bias subcircuit, inputs and output held at vcm: gm at 10 kHz, its phase lag at 3 MHz, the output conductance and each input's capacitance at 1 MHz (benches/ota.sp, run by benches/ota_run.py) |
| bias | core_ua, vbn_v, vbcp_v, vbcn_v, startup_us | the bias cell alone, loaded with the gates of the eight units at code 0: the core current from a copy of XREF, the three bias voltages, and the time from pd_on rising until the core current stays within 1 % (benches/bias.sp, run by benches/bias_run.py) |
| vcm | vcm_on_v, vcm_step_v, vcm_pd_v | the vcm_ref cell alone with 1 pF on vcm: vcm enabled, 4 us after pd rises, and settled in power-down as the operating point with pd high (benches/vcm.sp, run by benches/vcm_run.py) |

CI runs each so, then runs the same bench on the schematic (`--schematic`)
and compares the two: benches/ota_compare.py fails if gm at code 4 and tt
moves by more than 5 %, benches/bias_compare.py if the core current at tt
moves by more than 3 % (the start-up within 0.2 us is a listed miss), and
benches/vcm_compare.py if a vcm figure at tt moves by more than 10 mV.
doc/bpf_biquad.rst gives the figures and the cells' floorplans, drawn by
`make pictures`.

The configuration also plants three faults in copies of the layout and the
netlist alike (tests/faults), each rebuilt, matched and extracted before its
row is run: a doubled core-to-tail mirror ratio must fail f0 at code 0, a
removed start-up device the wake-up, and the pd_on buffer tied to its
enabled level the power-down current. Four more faults in the top's own
cells must fail the layout check run on bpf_biquad.gds: a gap in a unit's
tail ring, an ABBA finger off its slot, two array units swapped and a load
mirror's outputs off centre.

The sizes are set on the extracted cells and the top's measured wiring:
`make cells-extracted` runs the ac bench with the five cells' extracted
netlists and writes doc/cells_extracted/, and `make top-wiring` measures
the wiring of the top's routes on bp and lp for the sizing. On the
extracted block every binding row holds at the nine corners
(doc/bpf_biquad.rst, Results on the extracted block), and the biquad's run
ends in SIGNOFF PASS. signoff/pending still lists the project's open rows:
the RC extraction, the stretch rows, the crossings and the hand-over views.

You can run one bench at one corner while you design, for example
`signoff sim signoff/bpf_biquad.toml ac --corner slow_rc --schematic`, or
without `--schematic` on the merged extraction after `make merged`. The
results of the last full run are in doc/bpf_biquad.rst.

To time every simulator run of a sign-off, start it under the sampler and
tabulate the file that it writes:

    taskset -c 0,1 python3 scripts/runtimes.py --out runs.csv -- signoff run signoff/bpf_biquad.toml
    python3 scripts/runtime_tables.py "two cores=runs.csv"

## Open work

signoff/pending lists every row, cell and fault of the specification that is
not built or not met yet, and CI prints it. doc/design_review.rst keeps the
review cases of the plan and what covers each of them.
