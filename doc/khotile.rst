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

Each call checks its parameters, draws the cell and writes NAME.mag into the
output folder, and adds an entry for it to manifest.json there. A bad
parameter stops the call with a message that names the parameter, and no file
is written. The kit's device generators are never called.

Leaf cells
----------

A finger leaf holds one gate with half a source/drain region on each side, so
fingers abut with shared diffusion. Each half has its own contact, because
Magic cuts no contact from a contact area split across two cells. The pair
finger is 0.15 um wide, so its diffusion widens to 0.30 um at the contacts and
stays 0.07 um clear of the gate poly. The gate contact sits at the top of the
poly. A dummy is the same finger with a metal1 bar from its outer pad to its
gate contact. Its inner pad is left free, so that it merges with the pad of
the finger it abuts.

=======================  ================  =====  =====  ==========
leaf                     device            W um   L um   pitch um
=======================  ================  =====  =====  ==========
hvn_finger_w0p15_l2p30   sg13_hv_nmos      0.15   2.30   3.08
hvn_dummy_w0p15_l2p30    sg13_hv_nmos      0.15   2.30   3.08
hvn_finger_w0p50_l1p00   sg13_hv_nmos      0.50   1.00   1.72
hvn_dummy_w0p50_l1p00    sg13_hv_nmos      0.50   1.00   1.72
hvp_finger_w0p50_l1p00   sg13_hv_pmos      0.50   1.00   1.72
hvp_dummy_w0p50_l1p00    sg13_hv_pmos      0.50   1.00   1.72
ptap                     p+ substrate tap  1.00   1.00   1.00
ntap                     n+ n-well tap     1.00   1.00   1.00
=======================  ================  =====  =====  ==========

The tap tiles are 1 um squares. A leaf name carries its W and L. The leaf
table in khotile/khotile.tcl gives the pitch, bounding box and pad positions
that the primitives rely on, and a test compares every box with the drawn
.mag. To add a size, draw the leaf and add its row to that table.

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

Two faults in signoff/khotile.toml prove that it bites: one cuts a tile out
of the p+ ring of kt_pair_iso and one moves an A finger of its first segment
by 40 nm (tests/faults). Each must make the check print a failure.

Manifest
--------

build/layout/manifest.json holds one entry per primitive: its kind, bounding
box, leaves, finger pitch, the finger order of each row (A, B or an output
letter, with ``*`` for a dummy), the x position of the left edge and the
top-to-bottom flip of every finger and dummy, the nets, and the ring's inner
and outer box (for iso, the boxes of both rings and of the nBuLay). The
layout check reads it to know where to look.
