Channel primitives
==================

Three cells complete the parts that the channel and the ladder are built from:
the two state capacitors in one array, the shared tail bank, and one ladder
segment. Each is a function in ``crates/primitives`` that returns its layout
and its circuit from one description, so ``make views`` writes its GDS, both
netlists and its LEF from the same sizes. ``signoff/channel.toml`` lists all
three, and ``signoff run`` checks DRC, LVS with device sizes, extraction with
wire resistance (``parasitics = "rc"``) and LEF on every run.

Capacitor array
---------------

``cap_array`` holds C1 and C2 of the channel. Each is 16 square cap_cmim units
of 9.075 um (``cap_unit``), which the kit's model gives as 124.99 fF at
cap_typ (1.5 fF/um2 of area and 40 aF/um of perimeter), so each capacitor is
1999.8 fF. The channel's netlists take the same unit, so the schematic and the
array cannot differ.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - ``c1``
     - TopMetal1, bus above the array
     - top plates of C1 (the tank node v1 in the channel)
   * - ``c2``
     - TopMetal1, bus below the array
     - top plates of C2 (v2)
   * - ``vss``
     - Metal5
     - the bottom plate of every unit and dummy

The units stand in four rows and eight columns at a pitch of 10.275 um (a gap
of twice MIM.b). Every column belongs to one capacitor, and the column order
is mirror-symmetric about the middle (c1 c2 c1 c2 c2 c1 c2 c1), so both
capacitors have their centroid at the centre of the array and a linear
gradient in either direction cancels. Each unit carries 36 Vmim cuts under a
TopMetal1 column that is inset by MIM.e from the plate edges and runs over the
whole column. A 2 um neck takes each column through a gap in the dummy strip
to its bus, c1 above and c2 below. One Metal5 plate lies under the array.

Narrow dummy strips of MIM.a width close the array on all four sides, one gap
away from the outer units. The strips above and below are broken only where a
neck passes, 0.6 um clear of it (MIM.e). Every dummy piece has Vmim cuts under
a TopMetal1 patch, which reaches TopVia1 cuts down to the bottom plate on its
outer side, so its top plate sits on vss and every MIM has its via (MIM.h).
The dummies are written to both netlists with both plates on vss, and LVS
drops them as shorted devices.

The generator refuses a unit below MIM.a or MIM.f, above MIM.g, off the 5 nm
grid, or below 5.72 um, the smallest unit that holds its TopMetal1 column and
a dummy patch between the necks of two neighbouring columns. A group must fill
whole columns of four units, and at most one group may have an odd column
count, which then takes the middle column. After drawing, the generator traces
each plate through its cuts and TopMetal1 to a bus label, counts the units of
each capacitor and refuses the array unless both centroids coincide within
one grid step.

Tail bank
---------

``tail_bank`` holds the tail units of the four transconductors: 10/4 um
sg13_hv_nmos (``tail_w``, ``tail_l``) with their gates on vf and sources on vss,
in two rows of 14 slots in one p+ guard ring.

.. list-table::
   :header-rows: 1

   * - Row
     - Slots, left to right
   * - upper
     - dummy, t1, (t2 t3) five times, t4, dummy
   * - lower
     - dummy, dummy, (t3 t2) five times, dummy, dummy

Each pair of columns of t2 and t3 is a common-centroid quad (A B over B A), so
the ten gm2 units and the ten gm3 units share one centroid. Two slots share a
source on one active, with their drains at its ends and a 0.25 um gap to the
next pair. The lower row is the mirror image of the upper one, with the gate
heads outward. Metal3 tracks between the rows carry t1, t4, t2, t3, vf, vss,
t3 and t2 from the top, and Metal2 beside the rows joins the two tracks of t2
and of t3. Each row's unit gates are joined by one Metal1 bar, and one Metal2
wire carries vf from both bars to its track. Dummies have drain, gate and
source on vss and are tied to the ring at head level.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - ``t1`` to ``t4``
     - Metal3 tracks
     - tail nodes of gm1 to gm4 (ratio 1:10:10:1)
   * - ``vf``
     - Metal3 track
     - frequency bias, every unit gate
   * - ``vss``
     - the ring's Metal1
     - sources, bodies and dummies

The plan is ``tail_bank::plan(quads, first, last)``, and the channel's
schematic takes its tail devices from the same plan and device names. The
generator reads the drawn gates back, maps each to its tail net and refuses a
plan whose t2 and t3 centroids differ by any amount.

``tail_units`` sets the units of gm1 and of gm4 (one by default), and gm2 and gm3
take ten times as many. An even count is drawn by
``tail_bank::symmetric_plan``: half of the t4 units close the upper row on each
side and half of the t1 units the lower row, with no dummy inside either row.
At two units every tail's centroid lies on the bank's vertical axis. An odd
count above one is refused.

Ladder segment
--------------

``ladder_segment`` is one straight rppd of 0.8 um by 77 um (``segment_w``,
``segment_l``), 96.25 drawn squares. GatPoly runs past both ends of the body
into contact heads, whose contacts lie exactly Rppd.c from the SalBlock edge.
PolyRes and SalBlock cover exactly the body, so the resistor that Magic reads
is w by l. pSD and EXTBlock enclose the poly by Rppd.b and Rppd.d. Each head
is brought up to a Metal2 pad through Via1, and a closed p+ ring keeps EXTB.c
from the resistor's EXTBlock.

``folded_segment`` stacks an odd count of such bodies 1.8 um apart in one ring,
each 0.8 um wide and of one length, and joins them in series on Metal1 at
alternate ends. Only the outer heads carry Metal2 and Via1, ``a`` at the left
of the top body and ``b`` at the right of the bottom one, so the ports lie
where they lie on one body and a Metal2 wire may cross the inner joins. The
tiler draws the segment of every array but ``array8`` with it (*Filterbank
array*, Ladder step), and one body gives exactly ``ladder_segment``.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - ``a``, ``b``
     - Metal2 pads over the heads
     - ends of the segment
   * - ``vss``
     - the ring's Metal1
     - substrate tie under the body

The kit's model gives the segment as the sheet resistance times l over
w + 0.012 um (0.006 um in the subcircuit and 0.006 um in the r3_cmc card) plus
two heads of 35 ohm um / w, which is 24.74 kohm at res_typ (260 ohm per
square). The generator refuses a body below Rppd.a or Rppd.e or off the grid.

Figures
-------

From ``signoff run signoff/channel.toml`` at commit df0e488 (report
``build/signoff/channel/report.json``), with 10/4 um tail units in the bank and
all three cells passing drc, lvs, pex and lef:

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - area_um2
     - wiring_fF
     - Devices compared by LVS
   * - ``cap_array``
     - 88.56 by 54.74
     - 4847.8
     - 129.5
     - 32 units and 12 dummy pieces
   * - ``tail_bank``
     - 67.47 by 28.60
     - 1929.6
     - 223.0
     - 22 units and 6 dummies
   * - ``ladder_segment``
     - 79.76 by 2.70
     - 215.4
     - 15.6
     - one rppd

The passive values were checked a second time at tt by ``pytest -s
tests/python/test_cap_hand.py tests/python/test_ladder_hand.py`` at commit
ab42d0b, whose views are those of df0e488. ``tests/python/test_cap_hand.py``
runs ngspice .ac at 100 kHz on the array's netlist and gives 1999.8 fF for each
of C1 and C2, equal to the hand value from area and perimeter under Capacitor
array. ``tests/python/test_ladder_hand.py`` runs ngspice .op and gives 24742.7
ohm, against 24742.7 ohm from 94.83 effective squares of 260 ohm and two heads.
Both are held to 5%. LVS compares the area of every cap_cmim, the W and L of the
rppd and of every transistor within 1%, after parallel devices are merged.
Because the 16 units of a capacitor merge into one, a single unit that is 2.5%
larger passes, while all 16 units of C1 at 9.2 um fail.

In the extracted ``ladder_segment``, Magic gives the resistor body a node of
its own with about 15 fF to vss, which the rppd model already counts in part.
The channel's benches on the extracted layout will carry it.
