Switching quad placement
========================

The sixteen switches of figlo_quad are drawn by
scripts/layout/figlo_quad.tcl as eight path units in two rows. Each unit is
one column, its upper switch (on the tail side) in the bottom row and its
lower switch (on the output side) in the top row, which is flipped. The mid
node of a unit crosses the band between the rows on Metal3. Tails are
collected under the array and the outputs over it.

The columns lie at x = -23, -17, -11, -5, 5, 11, 17 and 23 um, numbered 1 to
8 from the left, with 10 um on the axis for the LO bundle. The mirror image of
every unit is the unit of the other tail with the same gate phases.

======  ====  ======  ======  =====
Column  Path  Switch  Row     Gate
======  ====  ======  ======  =====
1       n4    MU8     bottom  lo270
1       n4    ML8     top     lo0
2       p3    MU3     bottom  lo90
2       p3    ML3     top     lo180
3       p2    MU2     bottom  lo180
3       p2    ML2     top     lo270
4       n1    MU5     bottom  lo0
4       n1    ML5     top     lo90
5       p1    MU1     bottom  lo0
5       p1    ML1     top     lo90
6       n2    MU6     bottom  lo180
6       n2    ML6     top     lo270
7       n3    MU7     bottom  lo90
7       n3    ML7     top     lo180
8       p4    MU4     bottom  lo270
8       p4    ML4     top     lo0
======  ====  ======  ======  =====

Centroids
---------

The tail_p units sit at x = -17, -11, 5 and 23 um and the tail_n units at
their mirror images, so each tail's eight switches have their centroid at the
centre of the array. Every phase drives two gates in each row, at mirrored
columns (lo0 at x = -5 and 5 um in the bottom row and -23 and 23 um in the top
row), so its centroid is at the centre too, and every phase has the same
number of gates in each row.

Four rows cannot give both. With mirrored units, each phase has its gates in
two rows, and only the two outer or the two inner rows of four are centred,
so phases in one outer and one inner row (the same rows for every phase) have
their centroids 3.7 um above or below the centre.

LO feeds
--------

Each phase has one bus on Metal2 in the band between the rows, with a vss
shield above and below it, and every gate rises or drops to its bus on
Metal1. Each riser first jogs sideways in the band, out from the short
two-finger gate bar towards the well strap, so that the two risers of a
unit run 1.2 um apart and not 0.57 um. A phase's two risers in the bottom row and its two in the top row
together span the band once each side, so the risers of every phase have the
same length whatever the height of its bus. The bundle enters on the axis in
the order lo0, lo90, lo270, lo180 with a vss track on each side of every
phase, and each bus runs on past its last riser by half its height over the
lowest bus, so bundle track and bus together are also the same length. The
script prints each phase's length from the cell edge (99.95 um).

Every pair of phases crosses nine times: four risers of each under the
other's bus, and one bundle track over a lower bus. The crossings with the
mid nodes, the vdd straps and the output lines are the same for every phase.

Extracted loads
---------------

You can read these with ``tclsh scripts/coupling.tcl`` after ``signoff extract
signoff/figlo_rfcore.toml figlo_rfcore``. A phase's load is its capacitance to
vss plus twice its coupling to each other phase.

=====  ==========  ==========  ===========
Phase  To vss, fF  To vdd, fF  Load, fF
=====  ==========  ==========  ===========
lo0    28.532      4.223       29.452
lo90   28.537      3.816       29.786
lo180  28.638      3.203       29.711
lo270  28.620      3.637       29.349
=====  ==========  ==========  ===========

These are wiring alone. The switched charge of each phase's edges, gates
included, reads 70.3 to 71.6 fF at tt, 67.5 to 68.7 fF at ss_hot and ss_cold
and 71.9 to 72.7 fF at ff_cold (sim/core/lo_load.sp, extracted core, 48%
low time, 30 ps edges through 40 ohm), and 52.1 to 53.0 fF at tt on the
schematic, which has no wiring.

The phases couple to each other by 0.117 to 0.289 fF a pair. The difference
of differences, [(lo0 + lo180) - (lo90 + lo270)] into tail_p less the same
into tail_n, is 0.000 fF, and 0.048 fF for mix_p and mix_n. All four phases
couple 0.651 fF into each tail, 0.883 fF into mix_p and 0.926 fF into mix_n,
and none couples into rf_in or the input stage's gate nets.

Substrate and dummies
---------------------

A p+ tap ring on vss surrounds the array, 1 um outside the wells, with a
continuous contact strip on every side. The five vss shields of the band end
on its sides, and it is tied to the quad's vss rails at its four corners.
Each row ends at both sides in a dummy switch (MD1 to MD4, at x = -29 and
29 um) whose gate, source and drain are tied to its vdd guard ring.
