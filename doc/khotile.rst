khotile
=======

khotile builds analog primitives from leaf cells drawn by hand in Magic. You
load it in Magic (or in tclsh, since it writes .mag text and calls no Magic
command) and call one procedure per primitive:

.. code-block:: tcl

   lappend auto_path /path/to/khotile/khotile
   package require khotile
   khotile::outdir build/layout
   khotile::pair kt_pair_n segments {2 1 2 4} sources {s0 s1 s2 s3} ring p
   khotile::caparray kt_caparray caps {{bp 8 4} {lp 24 14}} ring {vcm 19}
   khotile::rstring kt_rstring_core leaf rppd_w0p50_l18p7 count 11 \
       taps {0 rs 11 vss} rail vss
   khotile::mirror kt_mirror_casc_n type n w 0.50 l 1.50 ratio {1 1} \
       fingers 4 gate x source vss drains {x out} cascode vbcn mids {x1 on1}

Each call checks its parameters, draws the cell and writes NAME.mag into the
output folder, and adds an entry for it to manifest.json there. A bad
parameter stops the call with a message that names the parameter, and no file
is written. The kit's device generators are never called.

Leaf cells
----------

A finger leaf holds one gate with half a source/drain region on each side, so
fingers abut with shared diffusion. Each half has its own contact, because
Magic cuts no contact from a contact area split across two cells. The
0.15 um fingers widen their diffusion to 0.30 um at the contacts and stay
0.07 um clear of the gate poly; the 1.00 um fingers carry two contacts on
each side. The gate contact sits at the top of the poly. A dummy is the same
finger with a metal1 bar from its outer pad to its gate contact. Its inner
pad is left free, so that it merges with the pad of the finger it abuts.

=======================  ================  =====  =====  ==========  =============
leaf                     device            W um   L um   pitch um    used for
=======================  ================  =====  =====  ==========  =============
hvn_finger_w0p15_l2p30   sg13_hv_nmos      0.15   2.30   3.08        first pair
hvn_finger_w0p15_l5p00   sg13_hv_nmos      0.15   5.00   5.78        unit pair
hvn_finger_w0p15_l10p0   sg13_hv_nmos      0.15   10.0   10.78       core M1, M2
hvn_finger_w0p50_l0p45   sg13_hv_nmos      0.50   0.45   1.17        switches, logic
hvn_finger_w0p50_l1p00   sg13_hv_nmos      0.50   1.00   1.72        first mirror,
                                                                       start-up
hvn_finger_w0p50_l1p50   sg13_hv_nmos      0.50   1.50   2.22        nmos load mirror
hvn_finger_w1p00_l8p00   sg13_hv_nmos      1.00   8.00   8.72        tail, reference
hvn_finger_w0p50_l8p00   sg13_hv_nmos      0.50   8.00   8.72        vbcn diode
hvp_finger_w0p50_l0p45   sg13_hv_pmos      0.50   0.45   1.17        switches, logic
hvp_finger_w0p50_l2p00   sg13_hv_pmos      0.50   2.00   2.72        vcm hold
hvp_finger_w0p50_l6p00   sg13_hv_pmos      0.50   6.00   6.72        vbcp diode
hvp_finger_w0p50_l8p00   sg13_hv_pmos      0.50   8.00   8.72        start-up load
hvp_finger_w0p50_l0p70   sg13_hv_pmos      0.50   0.70   1.42        pmos load mirror
hvp_finger_w0p50_l1p00   sg13_hv_pmos      0.50   1.00   1.72        first mirror
hvp_finger_w1p00_l8p00   sg13_hv_pmos      1.00   8.00   8.72        core pmos mirror
ptap                     p+ substrate tap  1.00   1.00   1.00        rings
ntap                     n+ n-well tap     1.00   1.00   1.00        rings
=======================  ================  =====  =====  ==========  =============

Every finger leaf has its dummy, ``hvn_dummy_...`` or ``hvp_dummy_...`` with the
same size. The tap tiles are 1 um squares. A leaf name carries its W and L in
three digits each, with p for the point (0p15, 5p00, 10p0). The leaf table in
khotile/leaves.tcl gives the pitch, bounding box and pad positions that the
primitives rely on. Tests compare every box with the drawn .mag, and for
every finger and dummy they place the leaf mirrored and find its source and
drain pads over their contacts and its gate pad over the poly contact where
the table says (tests/leaves.test, leaf-ports-NAME). To add a size, draw the
leaf and add its row to that table.

In the 0.45 um finger the gate pad stands only 0.155 um from the source and
drain pads across the row. It passes the Metal1 space of 0.18 um because it
sits 0.22 um above them, so keep that height if you move the gate contact.

Each leaf size is in a test cell of its own, a pair or a one-output mirror
of two fingers with both end dummies in its ring, so that DRC and LVS see
the finger, its neighbour and its dummy on one diffusion:

================  ========================  ========
test cell         leaf                      area um2
================  ========================  ========
kt_leaf_pair      hvn_finger_w0p15_l5p00    416.75
kt_leaf_core      hvn_finger_w0p15_l10p0    414.53
kt_leaf_tail      hvn_finger_w1p00_l8p00    377.21
kt_leaf_corep     hvp_finger_w1p00_l8p00    412.06
kt_leaf_mirp      hvp_finger_w0p50_l0p70    103.86
kt_leaf_mirn      hvn_finger_w0p50_l1p50    115.63
kt_leaf_switch    hvn_finger_w0p50_l0p45    81.47
kt_leaf_pswitch   hvp_finger_w0p50_l0p45    94.62
kt_leaf_hold      hvp_finger_w0p50_l2p00    150.06
kt_leaf_bcp       hvp_finger_w0p50_l6p00    297.90
kt_leaf_startp    hvp_finger_w0p50_l8p00    371.82
kt_leaf_bcn       hvn_finger_w0p50_l8p00    337.67
================  ========================  ========

The areas are those of `signoff run signoff/khotile.toml`.

The other two leaf kinds are passive:

==================  ==========================================  ===============
leaf                contents                                    used for
==================  ==========================================  ===============
cmim_unit           cap_cmim of 10 x 10 um on an 11.2 um        C1, C2, vcm
                    Metal5 plate, a TopMetal1 pad over
                    3.4 x 3.4 um of Vmim, and a TopMetal2
                    strap from a TopVia2 on the pad down
                    into the unit's channel
rppd_w0p50_l18p7    one rppd strip of 0.5 x 18.7 um             core resistor
rppd_w0p50_l40p0    one rppd strip of 0.5 x 40 um               vcm divider
rppd_w2p00_l9p90    one rppd strip of 2 x 9.9 um, six contacts  lead resistors
                    at each end
==================  ==========================================  ===============

The unit tile is 11.8 by 13.1 um. Its bottom 1.9 um is the channel, which
holds the row's TopMetal1 track 0.6 um clear of the MIM above and below it,
and the two Metal4 rails. The TopMetal1 pad covers only the middle of the
MIM, so the pads of two units stand 8.4 um apart across a row and 7.8 um
along a column, and little couples from one unit's pad to the next.

An rppd leaf is a p+ poly strip with a poly head of 0.43 um at each end. The
head holds the contacts 0.20 um from the body, which is where the kit's rule
Rppd.c wants them from the salicide block that Magic draws over the body,
and a metal1 pad of 0.30 um. Magic writes pSD and SalBlock for the body
itself but leaves EXTBlock out of its GDS; ``make layout`` adds it
(layout/extblock.py): it covers the strips and their heads grown by 0.18 um
(Rsil.e), with gaps under 0.31 um (EXTB.b) filled, in the top cell.

Pair
----

``khotile::pair NAME ?key value ...?`` draws a differential pair as one row.
Every unit pair is an ABBA group: half the A fingers, all the B fingers, then
the other half of A, so A and B have the same centroid in every segment. A
and B meet on a shared source, and segments meet on a shared A drain. The B
fingers are mirrored top to bottom, so the A gate, drain and source straps
lie above the row and the B ones are their mirror image below it. Each
segment has its own source strap, drawn on both sides. The gate strap is
nearest the row, the source strap next and the drain strap outermost, so
that the source strap screens each drain from its own gate. In the OTA
unit, where the straps run 210 um, a drain strap next to its gate strap
coupled 24 fF from the input onto the drain.

===========  ==============  ==========================================
parameter    default         meaning
===========  ==============  ==========================================
type         n               n or p
w, l         0.15, 2.30      finger size in um, which selects the leaves
fingers      2               fingers per side in each unit pair (2, 6, 10 ...)
segments     {2 1 2 4}       unit pairs in each segment
sources      {s0 s1 s2 s3}   source net of each segment
da, db       da, db          drain nets
ga, gb       ga, gb          gate nets
bulk         vss             ring net, which the dummies are tied to
ring         p               p, n, iso or none
well         vdd             n-well ring net of an iso ring
strap_pitch  0.70            distance in um from gate to source strap and
                             from source to drain strap, at least 0.70
===========  ==============  ==========================================

End dummies
-----------

Every row of a pair or a mirror begins and ends in a dummy that abuts it at
the finger pitch and shares the row's end diffusion, so every active finger
has a gate at the finger pitch on both sides on one continuous diffusion. The
right dummy is the left one mirrored. The dummy's gate and outer diffusion
are tied to the ring, which is the off rail (vss for NMOS, the n-well supply
for PMOS), and its inner diffusion is the row's end net. Its outer side goes
to the rail rather than to the end net, so that no strap gets a contact that
its partner lacks. Both dummies are tied to the ring above and below the
row, so the straps on either side of the row see the same metal.

A dummy whose inner diffusion is not on the rail is a device that LVS keeps.
You write it into the cell's schematic as a transistor from the end net to
the rail with its gate on the rail, labelled as an end dummy. In the pair
the end net is the A drain, in a mirror the source.

The segments of a pair meet on a shared A drain, never on a source, because
each unit pair begins and ends with an A finger. Two segments with different
source nets therefore abut on one diffusion with no dummy between them, and
the end fingers of a segment see the same gate pitch and diffusion as the
inner ones. A dummy gate between segments would only add length to the row.

Mirror
------

``khotile::mirror NAME ?key value ...?`` draws a ratioed mirror as one row of
drain slots, each two fingers around one drain. The slots are dealt from the
middle outwards and mirrored, so every output has its centroid at the middle
of the row. An output with an odd slot count gets its odd slot in the middle,
so only one output may have one, and khotile refuses a ratio that gives two
(double the fingers per unit instead). The gate strap is above the row, and
the source strap and one strap per output, each across the whole row, are
below it.

=========  ==============  ==========================================
parameter  default         meaning
=========  ==============  ==========================================
type       n               n or p
w, l       0.50, 1.00      finger size in um
ratio      {2 1 2 4}       units of each output
fingers    2               fingers per unit (even)
gate       g               gate net
source     s               source net
drains     {d0 d1 d2 d3}   drain net of each output
bulk       vss             ring net, which the dummies are tied to
ring       p               p, n, iso or none
well       vdd             n-well ring net of an iso ring
cascode                    gate net of a cascode row; empty for none
mids       {}              for a cascode mirror, the net between the
                           mirror and the cascode device of each output
=========  ==============  ==========================================

Cascode mirror
~~~~~~~~~~~~~~

Give ``cascode`` a gate net and ``mids`` one net per output, and the mirror
draws two rows in one pattern of columns: the mirror devices below, from
``source`` to each output's mid, and the cascode devices above, mirrored top
to bottom, from each mid to the output's drain, with every cascode gate on
one strap. The OTA unit's wide-swing load mirrors are the example:

.. code-block:: tcl

   khotile::mirror kt_mirror_casc_p type p w 0.50 l 0.70 ratio {1 1} \
       fingers 6 gate dp source vdd drains {dp out} bulk vdd ring n \
       cascode vbcp mids {dp1 op1}

In the cascode row two outputs share no net, so a dummy gate tied to the
rail separates every two slots of different outputs, and the mirror row
gets a dummy gate in the same column, so that the columns of both rows line
up. Each row ends in an end dummy on its own diffusion: the mirror row's
inner end net is the source, the cascode row's the mid of its end slot.

When each of two outputs has an odd number of slots, as the pmos load
mirror's 1:1 of six fingers does (three slots each), one row cannot mirror
them about the middle. khotile then builds a core in which their centroids
meet without mirror symmetry::

   p p s q q q q x x x x p p p p s q q

where p and q are the first and second odd output, s a dummy gate and x a
dummy of the gap. Relative to the middle, p's slots stand at -8, +3 and +5
fingers and q's at -5, -3 and +8, so both centroids and both second moments
agree. The other slots go around the core as before, with a dummy gate at
both of its ends. Such a core needs at least three slots in each of the two
outputs; three odd outputs are refused.

The tracks between the rows, from the mirror row up: the mirror gate, the
rail (which carries the source, every dummy gate, the gap's diffusion and
is joined to the ring at both ends), one mid per output, one drain per
output and the cascode gate. Every stub of the lower row ends at or below
the tracks it uses and every stub of the upper row at or above, so stubs in
the same column never meet, except those of the dummies on the rail. When
``gate`` is one of the drains, as in a diode-connected mirror, a Metal3 riser
at each end of the rows joins the gate track to that drain's track;
otherwise the gate track is a port of its own. A cascode mirror takes a p or
n ring, and its source must be its bulk, since the dummy gates share the
source's track.

=================  ========================================  ========
test cell          contents                                  area um2
=================  ========================================  ========
kt_mirror_casc_p   the pmos load mirror, dp to out: 6         487.58
                   fingers of 0.5 x 0.7 um per device
kt_mirror_casc_n   the nmos load mirror, x to out: 4          395.51
                   fingers of 0.5 x 1.5 um per device
=================  ========================================  ========

The areas are those of `signoff run signoff/khotile.toml`. The columns are
``A A s B B B B x x x x A A A A s B B`` for kt_mirror_casc_p (A the input) and
``B B s A A A A s B B`` for kt_mirror_casc_n. The schematics,
netlists/kt_mirror_casc_p.spice and netlists/kt_mirror_casc_n.spice, hold
every dummy: the mirror row's on the rail alone, the cascode row's between
the mids and the rail or between two mids.

Ring
----

A ring is a closed loop of ptap or ntap tiles on a 1 um pitch, 1.0 um clear
of the content it encloses unless you give another clearance. The pair and
the mirror draw their own ring when ``ring`` is p, n or iso and tie both end
dummies to it, above and below the row. An n ring also draws n-well 0.62 um
beyond its outer edge. ``khotile::ring NAME kind p enclose CELL`` places a
ring around a cell built earlier by khotile.

=========  =======  ==========================================
parameter  default  meaning
=========  =======  ==========================================
kind       p        p, n or iso
net        vss      ring net; for iso the isolated p-well's net
well       vdd      n-well ring net of an iso ring
clearance  1.0      content to the inner ring edge in um, at least 0.5
enclose             the khotile cell to enclose
=========  =======  ==========================================

``khotile::ring::strip CELLVAR KIND NET X Y COUNT`` lays an open row of
COUNT ptap or ntap tiles from (X, Y) with a Metal2 rail along its middle,
a via1 on every second tile and on the last. The logic and park cells
take their supplies from such strips (tests/strip.test).

Isolated ring
-------------

Kind iso puts NMOS devices in an isolated p-well. It draws three things:

* a closed p+ ring at the clearance, which is the body contact of the
  isolated p-well and carries ``net``;
* a closed ring of ntap tiles 1.5 um outside the p+ ring, on an n-well band
  0.62 um wider than the tiles on each side, which carries ``well``;
* nBuLay under everything inside, out to the middle of the ntap ring, so the
  n-well band and the nBuLay enclose the p-well on every side.

Magic extracts the devices inside with their body on ``net`` and keeps the
p-well apart from the substrate outside the ring. Write the body terminal of
every device as ``net`` in the schematic, and give ``well`` a port of its
own. The pair and the mirror take the n-well net from their ``well``
parameter (default vdd), and refuse iso for PMOS. The test cell kt_pair_iso
is a pair segmented as the OTA unit's (2, 1, 2 and 4 unit pairs) in an iso
ring, with its body on pw and the n-well ring on vdd.

Capacitor array
---------------

``khotile::caparray NAME ?key value ...?`` places one or two capacitors in a
common-centroid core of cmim_unit tiles, with a ring of units around it on a
net of its own. Each capacitor's units are split between two rails, and the
units of each capacitor, and of each capacitor on each rail, have their
centroid at the array's centre.

=========  ==========================  ======================================
parameter  default                     meaning
=========  ==========================  ======================================
caps       {{bp 14 8} {lp 20 12}}      each capacitor as {net units units on
                                       the first rail}; one or two
rails      {vdd vss}                   the bottom-plate rails, first and second
ring       {vcm 17}                    the ring's net and its units on the
                                       first rail
columns    auto                        core columns, odd; auto picks the
                                       squarest array
=========  ==========================  ======================================

The core has odd rows and odd columns and holds every unit and one dummy at
its centre. Each unit pairs with the unit mirrored through the centre, and
both go to the same capacitor and the same rail, so a capacitor needs an
even count on each rail. The ring has 2 (rows + columns) + 4 units and no
centre unit, so an odd split of the ring takes three units whose positions
add to zero, one on the middle of the right side, one in the top left
corner and one on the middle of the bottom, on the first rail and their
mirrors on the second. The biquad's C1 (8 units, 4 to vdd) and C2 (24
units, 14 to vdd) fill a core of 3 by 11, and the ring of 13 by 5 around
it holds 32 units on vcm, 19 to vdd.

Each unit's top plate reaches its net the same way: its TopMetal2 strap
(in the leaf) lands through a TopVia2 on a TopMetal1 track in the channel
below its row, and the track under each unit is that unit's own net, one
tile long. So that the tracks of a row need no crossing, the second
capacitor takes both ends of every core row and the whole centre row, and
the first capacitor takes one unbroken stretch about the centre column in
the other rows. TopMetal2 risers then join the tracks: one over each ring
column, one over the first and last core column for the second capacitor,
and one over the centre column for the first. In kt_caparray a riser passes
only over units of its own net or the dummy, and the risers come to 3.5 um
per unit of C1, 2.3 um per unit of C2 and 3.4 um per unit of the ring. The track under the centre dummy belongs to
its row, and the dummy's strap crosses it without a via, so the dummy keeps
the wiring of its neighbours and floats on a net of its own, with no label;
write it into the schematic as a cap_cmim from an inner net to the second
rail.

Each bottom plate has a Metal5 tab down to a Via4 on one of two Metal4
rails in its channel. The first rail of every channel runs to a Metal5
strap at the left edge, which carries the first rail's label, and the
second rail to one at the right edge. The top-plate nets carry their labels
on TopMetal2 risers.

khotile refuses, with a message and no file: a capacitor with an odd count
on a rail, a count of zero or more units on the first rail than it has,
net names that are not valid or not all different (the rails and the ring
included), three capacitors or more, two capacitors in a single
row, a second capacitor too small to fill the centre row, a column count
that gives no core of odd rows with one centre dummy, and a ring split of
one or of all but one unit.

The test cell kt_caparray holds the biquad's C1 on bp, C2 on lp and the vcm
decoupling as the ring, with the bottom plates on vdd and vss as
netlists/sizes.spice splits them. Its schematic is netlists/kt_caparray.spice.
It is 159.4 by 65.5 um, 10,441 um2 (`signoff run signoff/khotile.toml`):
the plan's budget has 6,000 um2 for C1 and C2 with a dummy ring and puts the
decoupling over the OTA units, so the array that you see here, with the
decoupling as its ring, stands for both.

Capacitor ratio
---------------

The bench caparray (benches/caparray.sp) runs on the extracted test cell,
wiring included. It drives one capacitor at a time with 1 V at 1 MHz from
vcm's level (0.6 vdd), with the other two and both rails at AC ground, and
takes each capacitance from the current. ratio_err_pct is the magnitude of
each capacitor's capacitance per unit against the mean per unit of all three,
printed once for each capacitor, and the khotile row cap_ratio holds it to
at most 0.5 %. `signoff sim signoff/khotile.toml caparray --corner C` gives:

======  ========  ========  ========  =========  =========  =========
corner  C1 fF     C2 fF     vcm fF    C1 %       C2 %       vcm %
======  ========  ========  ========  =========  =========  =========
tt      1243.6    3725.5    4959.4    +0.208     +0.061     -0.098
slow    1363.9    4086.3    5440.6    +0.190     +0.055     -0.089
fast    1123.4    3364.7    4478.4    +0.230     +0.067     -0.108
======  ========  ========  ========  =========  =========  =========

The percentages are the signed deviations (ratio_dev_bp_pct and so on); the
row judges their magnitude, at worst 0.230 % at fast, on C1, whose 8
units share the most wiring per unit. A unit of C1 reads 155.46 fF at tt,
of which 151.6 fF is the device.

tests/benches/test_caparray.py holds the bench to hand values. The kit's
terms at tt (1.5 fF/um2 and 0.04 fF/um) give 151.6 fF for one unit, and the
bench on the schematic reads each unit within 0.3 % of it. On the extracted
array, the unit's wiring worked from Magic's coefficients (its channel track,
its TopMetal1 pad over its own plate and its share of C1's riser) comes to
4.01 fF, so 155.61 fF by hand against 155.46 fF, within the test's 2 %. A
planted patch (tests/cases/benches/caparray_extra_strap.patch) runs C1's
riser on for 124.3 um, 100 um of it past the array: by hand that is 9.0 fF
and a rise of C1's deviation of 0.63 %; the bench reads 8.6 fF and 0.60 %,
and the test holds both within 30 %. With C1's 8 units the planted strap
takes C1 to 0.81 %, past the row's 0.5 %, and the test takes that miss of
cap_ratio as the planted array's only allowed failure.

What the array leaves to you: the pattern cancels a gradient that is linear
across the array exactly, but keeps C1 about the centre column and C2 at the
row ends. The mean square distance of a unit from the centre is 380 um2 for
C1 and 1,945 um2 for C2 (from the manifest of kt_caparray), so a bowl-shaped
spread of the capacitance per area that is 0.1 % higher 50 um from the
centre would move C1 against C2 by about 0.06 %. Neither the extraction nor
the bench models such a gradient. The centre dummy's top plate has no DC
path, so the bench runs with ``rshunt=1e12``.

Resistor string
---------------

``khotile::rstring NAME ?key value ...?`` places rppd strips of one leaf side
by side, with a dummy strip at each end, and joins them in metal1.

=========  ==================  ==============================================
parameter  default             meaning
=========  ==================  ==============================================
leaf       rppd_w0p50_l18p7    the rppd leaf
count      2                   active strips
mode       series              series: the strips in a meander, a link at the
                               top and the next at the bottom; parallel: all
                               tops joined and all bottoms joined
taps       {0 a 2 b}           node and net pairs to label; the nodes run
                               from 0 to count in series, 0 and 1 in parallel,
                               and both end nodes need a net
rail       vss                 the dummies' net, and the ring's
ring       p                   p for a closed p+ ring that ties the substrate
                               to the rail, or none for a bar beside each
                               dummy
spacing    0.48                strip to strip in um, at least 0.48
=========  ==================  ==============================================

Both ends of each dummy go to the rail, so LVS drops them as shorted
resistors and the schematic leaves them out. A tap on the rail is joined to
the nearer dummy's pad, so only an end node may be on the rail. The test cells are the biquad's resistors as its
netlist has them:

=================  =====================================================  ========
test cell          contents                                               area um2
=================  =====================================================  ========
kt_rstring_core    the core resistor: 11 strips of 0.5 x 18.7 um, rs to   430.43
                   vss
kt_rstring_div     the vcm divider: 10 strips of 0.5 x 40 um, vt, vcm     753.23
                   after the fourth, vb
kt_rstring_lead    one lead resistor: a strip of 2 x 9.9 um               179.33
=================  =====================================================  ========

signoff judges these three from the GDS that ``make layout`` writes
(build/layout/CELL.gds, with EXTBlock), as their ``[[cell]]`` entries in
signoff/khotile.toml say; without EXTBlock an rppd is no device in the
kit's LVS.

Mirror ratio and pair offset
----------------------------

Two benches of signoff/khotile.toml show that the mirror and the pair do
electrically what their patterns promise, on the extracted test cells with
wiring resistance and capacitance.

The bench mirror (benches/mirror.sp) takes each ratioed mirror's first drain
as its input, diode-connected, drives it with the current that the biquad's
devices carry at code 4 and tt, and holds every other drain at the input's
voltage. kt_mirror_n gets 1.73 uA (two tail units of 0.865 uA), kt_mirror_p
and both cascode mirrors 2.6 uA (one side of six unit pairs). The cascode
gates come from a replica of the bias cell's cascode bias: 0.85 uA into a
diode of 0.5 x 6 um (pmos) and one of 0.5 x 8 um (nmos), so they follow the
corner. It prints each output's signed deviation from its drawn ratio
(dev_n1 and so on) and its magnitude (ratio_err_n1_pct and so on), and the
worst magnitude of all six outputs once a run as ratio_err_pct, which the row
mirror_ratio holds to 1 % at every corner and the stretch row mirror_sigma
takes over 40 seeds.

================  =======  =========  =========  =========
cell              output   tt %       slow %     fast %
================  =======  =========  =========  =========
kt_mirror_n       d1 (1)   +0.0075    +0.0063    +0.0095
kt_mirror_n       d2 (2)   -0.0032    -0.0027    -0.0040
kt_mirror_n       d3 (4)   +0.0034    +0.0029    +0.0044
kt_mirror_p       d1 (1)   +0.0045    +0.0039    +0.0053
kt_mirror_casc_p  out      +0.0033    +0.0029    +0.0038
kt_mirror_casc_n  out      +0.0147    +0.0125    +0.0185
================  =======  =========  =========  =========

The deviations are from `signoff sim signoff/khotile.toml mirror --corner C`
on the extracted cells, the same runs as those of `signoff run`; the row's
worst is 0.0185 % at fast. On the schematics every output reads within
1e-6 % of its ratio.

The bench pair (benches/pair.sp) holds gb at 0.6 vdd and sweeps ga from
-10 to +10 mV about it in 50 uV steps, with both drains held at 0.76 vdd.
It places each pair five times: with all four segments on, and with each
segment alone. An on segment's source is fed by its own tail of 0.865 uA a
unit pair; an off segment's source is held at the drains' voltage, so that
its devices carry no current. The offset is the input at which the two
drain currents are equal, found on the sweep; it is printed signed
(offset_n_s0_mv and so on: n for kt_pair_n, i for kt_pair_iso) and as its
magnitude offset_mv, once for each instance.

===========  ============  ===========  ===========  ===========
cell         segments on   tt, uV       slow, uV     fast, uV
===========  ============  ===========  ===========  ===========
kt_pair_n    all           -0.0009      -0.0019      -0.0008
kt_pair_n    0 (2 units)   -0.041       -0.047       -0.039
kt_pair_n    1 (1 unit)    -0.076       -0.088       -0.072
kt_pair_n    2 (2 units)   -0.028       -0.033       -0.026
kt_pair_n    3 (4 units)   -0.024       -0.027       -0.023
kt_pair_iso  all           -0.0009      -0.0019      -0.0009
===========  ============  ===========  ===========  ===========

With one segment on, kt_pair_iso reads as kt_pair_n within 0.5 %.

These come from `signoff sim signoff/khotile.toml pair --corner C`, and the
row pair_offset holds their magnitude to 0.5 mV; its worst is 8.7e-5 mV at
slow. Read them as a bound, not as values. The same extracted netlists at
tt with ngspice's reltol at 1e-5 and abstol at 1e-15, in place of its
defaults, give -0.32 uV for segment 0 alone and -0.063 uV with all on, and
reltol at 1e-6 gives those again; at slow every one of these settings gives
the table's figures. A straight line fitted to the difference of the drain
currents over the whole sweep puts the offset between -0.06 and +0.52 uV.
What holds under every setting and method is that the layout's offset is
under 1 uV, some five hundred times under the bar. The bench's
``as_printed`` entry says so to signoff, which otherwise takes a figure so
far under its bar for one without its unit's prefix.

Second opinions, each in a test:

* tests/benches/test_mirror_bench.py runs the bench on a 2:1 pmos mirror
  (tests/cases/benches/mirror_2to1.spice, eight fingers out of four) in the
  place of kt_mirror_p: it reads 5.2 uA out of 2.6 uA, within 0.1 % of its
  ratio. With input and output exchanged it reads -75 % (a half of the
  expected two), and with one output finger lost -12.5 %, as by hand, and
  either makes the worst output, wherever it stands, fail the row.
* The same file holds Pelgrom by hand against the 40 seeds: the kit's
  coefficients (4.5 mV um and 0.4 % um for the hv pmos, 7 mV um and
  0.5 % um for the hv nmos, 3 nm of width and length per finger) with the
  gm/Id of each mirror device from the schematic give 4.09 % for
  kt_mirror_casc_p's output and 5.43 % for kt_mirror_casc_n's, and
  `signoff sim ... --schematic --samples 40` must read each within 25 %.
* tests/benches/test_pair_bench.py plants a threshold 5 mV higher on one A
  finger of segment 0 (tests/cases/benches/pair_vth_shift.patch, a 5 mV
  source in series with its gate). By hand the offset is 5/4 = 1.25 mV with
  segment 0 alone and 5/18 = 0.278 mV with all on; the bench reads 1.238 and
  0.275 mV, and the test holds both within 10 %, while a shift of 5.6 mV
  falls outside. A DC sweep of three points 0.5 mV apart about the bench's
  all-on offset puts the equal-current point within 0.05 mV of it. A shift
  of 50 mV on segment 1, past the sweep, leaves that offset unprinted and
  ngspice reports the failed measurement, which voids the run in signoff.

Mirror spread
~~~~~~~~~~~~~

The stretch row mirror_sigma takes the sigma of ratio_err_pct over 40
seeds at tt. `signoff run signoff/khotile.toml` gives 6.01 %, against 0.5 %,
so the row stays open in signoff/pending. The bench prints one figure a run,
the worst output's magnitude, which is dominated by kt_mirror_n's small
fingers. Per output, the signed deviation spreads as follows over the same
40 seeds (`signoff sim signoff/khotile.toml mirror --corner tt`):

================  =======  ===========  =================================
cell              output   sigma %      device, W x L per finger, fingers
================  =======  ===========  =================================
kt_mirror_n       d1       10.3         nmos 0.5 x 1, 2
kt_mirror_n       d2       10.3         nmos 0.5 x 1, 4
kt_mirror_n       d3       8.1          nmos 0.5 x 1, 8
kt_mirror_p       d1       3.1          pmos 0.5 x 1, 4
kt_mirror_casc_p  out      4.1          pmos 0.5 x 0.7, 6
kt_mirror_casc_n  out      5.5          nmos 0.5 x 1.5, 4
================  =======  ===========  =================================

The load mirrors are sized for the biquad's f0 spread, where G2 and G4 each
average three OTA units (see the sizing report), not for 0.5 % alone. For
0.5 % the threshold term alone would need sigma(dVth) of 0.54 mV at the
pmos load mirror's gm/Id of 9.2 /V, which is 66 times its area, with the
capacitance on dp and out growing as much; a resistor in its source would
need a drop of several volts at 2.6 uA. The row stays printed as unmet.

Wiring between cells
--------------------

A cell of the biquad, such as the OTA unit (layout/ota_unit.tcl), places
primitives that khotile has already built and wires them with the
procedures of khotile/route.tcl:

=====================================  ==========================================
procedure                              what it does
=====================================  ==========================================
``route::place cell NAME INST x y``    places a built cell with the lower left
                                       corner of its box at x, y
``route::port cell INST NET``          the labelled strap of NET in a placed
                                       cell, in the parent's frame
``route::strap cell INST NET``         that strap's centre height and its x
                                       span
``route::landing cell INST NET x``     the strap's own via1 nearest x, where a
                                       via2 can stand without a notch
``route::riser cell NET x y1 m1 ...``  a vertical Metal3 wire with a via stack
                                       at each end into the metal given
``route::trunk cell NET y x1 x2``      a horizontal Metal4 wire
``route::stack cell NET x y lo hi``    a via stack, its inner pads of the
                                       least metal area (0.16 um2)
``route::keep_clear cell INST LAYER``  keeps the wiring clear of a placed cell's
                                       own metal on one layer
``route::check cell``                  stops with the place of any two nets
                                       closer than their metal's space
=====================================  ==========================================

Metal3 runs only vertically and Metal4 only horizontally, and the
primitives keep to Metal1 and Metal2 except for the Metal3 risers of a
cascode mirror's gate, so a riser crosses any strap without a contact.
``route::check`` holds every wire drawn by these procedures to 0.21 um
from every other net on Metal2 to Metal4 (0.18 um on Metal1) before the
cell is written, which finds most spacing errors in a second rather than
in the DRC run.

Layout check
------------

checks/layout_check.py reads a GDS and the manifest and proves these
properties of every pair and mirror from the geometry, with the nets traced
by KLayout from poly and diffusion through the contacts, Metal1, Via1,
Metal2, Via2 and Metal3 to the labels (checks/nets.py):

* end dummies: every row of gates lies on one diffusion, every gate stands
  one finger pitch (within 5 nm) from the next, the first and last gates
  are dummies of the manifest, and the poly of each dummy is on the net of
  the ring's metal, through any of those layers;
* ring: for each ring (both of an iso ring), the diffusion and the metal1
  inside the ring's band each merge into one shape with exactly one hole,
  and the gates of the group lie inside that hole. An open ring is reported
  with the box and side of every gap, for example ``open at x 68.100 to
  69.100 um, y -5.000 to -4.000 um, on its bottom side``;
* centroids, of a pair: each gate is A or B by its net (ga or gb of the
  manifest), a gate on another net or whose net differs from the manifest's
  letter fails, and in every ABBA segment the area centroid of the A gates
  equals that of the B gates within 5 nm in x and y;
* centroids, of a mirror (checks/mirror_check.py): in each row, each gate
  belongs to the output whose net (the drain, or the mid in a cascode
  mirror's lower row) is on the diffusion beside it; each output's gates
  have their centroid at the middle of the row's gates, end dummies
  included, within 5 nm, and their counts stand in the manifest's ratio;
* isolation, of an iso ring (checks/iso_check.py): the n-well around the
  body ring is one closed ring (a cut is reported with its place, as for
  the ring), no n-well lies inside it, and the nBuLay covers the whole
  p-well inside it and reaches at least 5 nm under the n-well all round.

Run it with the Python that has KLayout's module:

.. code-block:: shell

   python3 checks/layout_check.py build/layout/kt_pair_iso.gds \
       build/layout/manifest.json --only kt_pair_iso

It prints one line per primitive and property, with the place of every
failure in um, and exits with 1 if any property fails and with 2 if the GDS
or the manifest can't be read, or if a manifest entry lacks a field that
the check needs or holds one it can't use. A primitive of the manifest
that is missing from the GDS is a failure. Without ``--only`` it checks
every primitive of the manifest. ``make check`` runs it on every test
cell and on the block's cells. A cell that places primitives has a
manifest entry of kind ``unit`` with the list of its parts, and the check
then takes each part in turn in that GDS (``--only ota_unit`` checks the
pair, the tail and the three load mirrors). The parts are checked in their
own cells, so wiring that the unit adds over a ring is not part of the ring
check. A gap in a part's ring is also given in the unit's coordinates,
once for each placement of the part (bias places bias_corep four times
and bias_m2 twice), for example ``open at x 80.000 to 81.000 um, y -6.900
to -5.900 um, on its bottom side, in bias at x 92.300 to 93.300 um, y
26.120 to 27.120 um and at ...``. A part that the unit does not place is a
failure. An entry of a kind with no check fails.

For a capacitor array it proves two more from the geometry, with the nets
traced by KLayout from the top plate up through Vmim, TopMetal1, TopVia2 and
TopMetal2 to the labels, and from the bottom plate through Metal5, Via4 and
Metal4 to the rail labels (checks/array_check.py):

* centroids: the units that reach each capacitor's net, and those of them
  on each rail, have their area centroid at the centre of all the units
  within 5 nm in x and y, and each capacitor has as many units as the
  manifest draws;
* ring: the units stand on one pitch in a full grid with no gap, and every
  unit of the outer band is on the ring's net.

For a resistor string it proves two (checks/string_check.py), with the
nets traced from each strip's poly heads through the contacts to the metal1
labels:

* dummies: the strips are of one size on one pitch, there are as many as
  the manifest draws plus two, both heads of the first and the last strip
  are on the rail, and no strip between them has both heads on it;
* ring: the string's p+ ring is judged as a mirror's ring is, and every
  strip, heads included, must lie inside its hole. A string whose manifest
  entry has no ring fails.

Four faults in signoff/khotile.toml prove that it bites: one cuts a tile
out of the p+ ring of kt_pair_iso, which the check must report with the
gap's place, one moves an A finger of its first segment by 40 nm, one makes a C1 unit and a C2 unit of kt_caparray
change places off the centre, which keeps both wired with their unit counts
on each rail, so that LVS still matches, and one gives the first and last
slot of kt_mirror_casc_p's core to the other output (tests/faults). Each
must make the check print a failure.

tests/checks/test_layout_check.py holds a case for each of the three
weaknesses that the check had when it landed, each now decided: an A/B
exchange at the same positions (off centroid, and a whole unit exchanged,
which keeps the centroids but not the manifest's letters), a dummy tied to
the ring through Metal2 (a pass, and a fail when its via to the ring is
gone), and the iso p-well open to the substrate (no nBuLay, an nBuLay short
of the n-well, a slit through the n-well ring, and an nBuLay edge 1 nm inside
the n-well's inner edge against one 5 nm under it).
tests/checks/test_mirror_check.py builds the mirror test cells and holds
the mirror centroids to the planted core, and the counts to a manifest
ratio of 1:2 and 2:1.

A cell built from bare leaves, with no primitive, such as logic, park and
the single-device groups of bias, has an entry of kind ``cell`` with the
leaves that it places, written by ``khotile::manifest_leaves``. The check fails it when a named leaf is not placed,
and leaves its wiring and taps to DRC and LVS (tests/checks/test_cell_check.py).

Manifest
--------

build/layout/manifest.json holds one entry per primitive: its kind, bounding
box, leaves, finger pitch, the finger order of each row (A, B or an output
letter, with ``*`` for a dummy), the x position of the left edge and the
top-to-bottom flip of every finger and dummy, the nets, and the ring's inner
and outer box (for iso, the boxes of both rings and of the nBuLay). For a
capacitor array it holds the tile pitch, the grid size, the capacitors with
their counts and splits, the ring and rails, and the net and rail of every
tile; for a resistor string the leaf, the strip pitch and positions and the
taps. A cascode mirror has two rows, each with its role (mirror or
cascode), and its nets include the cascode gate and the mids. The layout check reads it to know where to look and what counts to
expect; the nets themselves it takes from the geometry.
