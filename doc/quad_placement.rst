Switching quad placement
========================

The sixteen switches of figlo_quad are drawn by
scripts/layout/figlo_quad.tcl in four rows and four columns. Each column of
two rows holds one path unit, its upper switch above its lower switch with
the mid node between them on Metal2. Rows 1 and 2 hold paths p1, p2, n2 and
n1, and rows 3 and 4 hold n3, n4, p4 and p3. The columns are 6 um apart,
numbered from the left, and columns 2 and 3 lie on either side of the axis
at x = 0. The mirror image of every path is the path of the other tail with
the same gate phases.

======  ====  =====  ===  ======
Switch  Path  Gate   Row  Column
======  ====  =====  ===  ======
MU1     p1    lo0    1    1
MU2     p2    lo180  1    2
MU6     n2    lo180  1    3
MU5     n1    lo0    1    4
ML1     p1    lo90   2    1
ML2     p2    lo270  2    2
ML6     n2    lo270  2    3
ML5     n1    lo90   2    4
MU7     n3    lo90   3    1
MU8     n4    lo270  3    2
MU4     p4    lo270  3    3
MU3     p3    lo90   3    4
ML7     n3    lo180  4    1
ML8     n4    lo0    4    2
ML4     p4    lo0    4    3
ML3     p3    lo180  4    4
======  ====  =====  ===  ======

The rows sit symmetrically about the centre line, so the eight switches on
each tail and the four gates of each phase have their centroid at the centre
of the array. You can read this from the table, where lo0 drives columns 1
and 4 of row 1 and columns 2 and 3 of row 4. Each row ends at both sides in a
dummy switch (MD1 to MD8, at x = -15 and 15 um) whose gate, source and drain
are tied to its vdd guard ring.
