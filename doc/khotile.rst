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
   khotile::caparray kt_caparray caps {{bp 14 8} {lp 20 12}} ring {vcm 17}
   khotile::rstring kt_rstring_core leaf rppd_w0p50_l18p7 count 11 \
       taps {0 rs 11 vss} rail vss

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
hvn_finger_w0p50_l1p00   sg13_hv_nmos      0.50   1.00   1.72        first mirror
hvn_finger_w0p50_l1p50   sg13_hv_nmos      0.50   1.50   2.22        nmos load mirror
hvn_finger_w1p00_l8p00   sg13_hv_nmos      1.00   8.00   8.72        tail, reference
hvp_finger_w0p50_l0p70   sg13_hv_pmos      0.50   0.70   1.42        pmos load mirror
hvp_finger_w0p50_l1p00   sg13_hv_pmos      0.50   1.00   1.72        first mirror
hvp_finger_w1p00_l8p00   sg13_hv_pmos      1.00   8.00   8.72        core pmos mirror
ptap                     p+ substrate tap  1.00   1.00   1.00        rings
ntap                     n+ n-well tap     1.00   1.00   1.00        rings
=======================  ================  =====  =====  ==========  =============

Every finger leaf has its dummy, hvn_dummy_... or hvp_dummy_... with the
same size. The tap tiles are 1 um squares. A leaf name carries its W and L in
three digits each, with p for the point (0p15, 5p00, 10p0). The leaf table in
khotile/khotile.tcl gives the pitch, bounding box and pad positions that the
primitives rely on. Tests compare every box with the drawn .mag, and for
every finger and dummy they place the leaf mirrored and find its source and
drain pads over their contacts and its gate pad over the poly contact where
the table says (tests/leaves.test, leaf-ports-NAME). To add a size, draw the
leaf and add its row to that table.

Each leaf size is in a test cell of its own, a pair or a one-output mirror
of two fingers with both end dummies in its ring, so that DRC and LVS see
the finger, its neighbour and its dummy on one diffusion:

================  ========================  ============================
test cell         leaf                      area um2 (`signoff run`)
================  ========================  ============================
kt_leaf_pair      hvn_finger_w0p15_l5p00    416.75
kt_leaf_core      hvn_finger_w0p15_l10p0    414.53
kt_leaf_tail      hvn_finger_w1p00_l8p00    377.21
kt_leaf_corep     hvp_finger_w1p00_l8p00    412.06
kt_leaf_mirp      hvp_finger_w0p50_l0p70    103.86
kt_leaf_mirn      hvn_finger_w0p50_l1p50    115.63
================  ========================  ============================

The other two leaf kinds are passive:

==================  ==========================================  ===============
leaf                contents                                    used for
==================  ==========================================  ===============
cmim_unit           cap_cmim of 10 x 10 um on an 11.2 um         C1, C2, vcm
                    Metal5 plate, a TopMetal1 pad over
                    3.4 x 3.4 um of Vmim, and a TopMetal2 strap
                    from a TopVia2 on the pad down into the
                    unit's channel
rppd_w0p50_l18p7    one rppd strip of 0.5 x 18.7 um             core resistor
rppd_w0p50_l40p0    one rppd strip of 0.5 x 40 um               vcm divider
rppd_w2p00_l3p40    one rppd strip of 2 x 3.4 um, six contacts  lead resistors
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
segment has its own source strap, drawn on both sides.

=========  ==============  ==========================================
parameter  default         meaning
=========  ==============  ==========================================
type       n               n or p
w, l       0.15, 2.30      finger size in um, which selects the leaves
fingers    2               fingers per side in each unit pair (2, 6, 10 ...)
segments   {2 1 2 4}       unit pairs in each segment
sources    {s0 s1 s2 s3}   source net of each segment
da, db     da, db          drain nets
ga, gb     ga, gb          gate nets
bulk       vss             ring net, which the dummies are tied to
ring       p               p, n, iso or none
well       vdd             n-well ring net of an iso ring
=========  ==============  ==========================================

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
=========  ==============  ==========================================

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
mirrors on the second. The biquad's C1 (14 units, 8 to vdd), C2 (20 units,
12 to vdd) and decoupling (28 units, 17 to vdd) fill a core of 5 by 7 and a
ring of 9 by 7.

Each unit's top plate reaches its net the same way: its TopMetal2 strap
(in the leaf) lands through a TopVia2 on a TopMetal1 track in the channel
below its row, and the track under each unit is that unit's own net, one
tile long. So that the tracks of a row need no crossing, the second
capacitor takes both ends of every core row and the whole centre row, and
the first capacitor takes one unbroken stretch about the centre column in
the other rows. TopMetal2 risers then join the tracks: one over each ring
column, one over the first and last core column for the second capacitor,
and one over the centre column for the first. In kt_caparray a riser passes
only over units of its own net or the dummy, and the risers come to 3.9 um
per unit of C1, 5.4 um per unit of C2 and 5.8 um per unit of the ring. The track under the centre dummy belongs to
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
It is 112.2 by 91.7 um, 10,289 um2 (`signoff run signoff/khotile.toml`):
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
tt      2173.4    3107.7    4342.6    +0.015     +0.104     -0.082
slow    2383.9    3408.4    4763.6    +0.014     +0.095     -0.075
fast    1963.0    2807.0    3921.7    +0.017     +0.115     -0.091
======  ========  ========  ========  =========  =========  =========

The percentages are the signed deviations (ratio_dev_bp_pct and so on); the
row judges their magnitude, at worst 0.115 % at fast. A unit reads
155.24 fF at tt, of which 151.6 fF is the device.

tests/benches/test_caparray.py holds the bench to hand values. The kit's
terms at tt (1.5 fF/um2 and 0.04 fF/um) give 151.6 fF for one unit, and the
bench on the schematic reads each unit within 0.3 % of it. On the extracted
array, the unit's wiring worked from Magic's coefficients (its channel track,
its TopMetal1 pad over its own plate and its share of C1's riser) comes to
4.05 fF, so 155.65 fF by hand against 155.24 fF, within the test's 2 %. A
planted patch (tests/cases/benches/caparray_extra_strap.patch) runs C1's
riser on for 124.3 um, 100 um of it past the array: by hand that is 9.0 fF
and a rise of C1's deviation of 0.32 %; the bench reads 8.6 fF and 0.30 %,
and the test holds both within 30 %.

What the array leaves to you: the pattern cancels a gradient that is linear
across the array exactly, but keeps C1 about the centre column and C2 at the
row ends. The mean square distance of a unit from the centre is 625 um2 for
C1 and 1,138 um2 for C2 (from the manifest of kt_caparray), so a bowl-shaped
spread of the capacitance per area that is 0.1 % higher 50 um from the
centre would move C1 against C2 by about 0.02 %. Neither the extraction nor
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
kt_rstring_lead    one lead resistor: a strip of 2 x 3.4 um               110.09
=================  =====================================================  ========

signoff judges these three from the GDS that ``make layout`` writes
(build/layout/CELL.gds, with EXTBlock), as their ``[[cell]]`` entries in
signoff/khotile.toml say; without EXTBlock an rppd is no device in the
kit's LVS.

Layout check
------------

checks/layout_check.py reads a GDS and the manifest and proves three
properties of every pair and mirror from the geometry:

* end dummies: every row of gates lies on one diffusion, every gate stands
  one finger pitch (within 5 nm) from the next, the first and last gates
  are dummies of the manifest, and the poly of each dummy reaches the
  ring's metal through a contact;
* ring: for each ring (both of an iso ring), the diffusion and the metal1
  inside the ring's band each merge into one shape with exactly one hole,
  and the gates of the group lie inside that hole;
* centroids: in every ABBA segment of a pair, the area centroid of the A
  gates equals that of the B gates within 5 nm in x and y.

Run it with the Python that has KLayout's module:

.. code-block:: shell

   python3 checks/layout_check.py build/layout/kt_pair_iso.gds \
       build/layout/manifest.json --only kt_pair_iso

It prints one line per primitive and property, with the place of every
failure in um, and exits with 1 if any property fails and with 2 if the GDS
or the manifest can't be read. A primitive of the manifest that is missing
from the GDS is a failure. Without ``--only`` it checks every primitive of
the manifest. ``make check`` runs it on every test cell.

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

For a resistor string it proves one (checks/string_check.py), with the
nets traced from each strip's poly heads through the contacts to the metal1
labels:

* dummies: the strips are of one size on one pitch, there are as many as
  the manifest draws plus two, both heads of the first and the last strip
  are on the rail, and no strip between them has both heads on it.

Three faults in signoff/khotile.toml prove that it bites: one cuts a tile
out of the p+ ring of kt_pair_iso, one moves an A finger of its first
segment by 40 nm, and one makes a C1 unit and a C2 unit of kt_caparray
change places off the centre, which keeps both wired with their unit counts
on each rail, so that LVS still matches (tests/faults). Each must make the
check print a failure.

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
taps. The layout check reads it to know where to look and what counts to
expect; the nets themselves it takes from the geometry.
