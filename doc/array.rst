Filterbank array
================

An array of N channels is built by the tiler in ``crates/design`` (``array``)
from the signed-off ``channel``, ``ladder_segment`` and ``bias`` cells. The
channels are placed at one pitch, with channel 0 next to the bias cell and
channel N-1 at the right end. Each channel's vdd, vss, vb, vin and vcm straps
end exactly on its box, so neighbours abut strap on strap and no wire is drawn
between them. One ladder segment lies under each channel but the last, between
tap k (channel k's vf) and tap k+1. The bias cell drives the top tap with I_L,
holds the bottom tap at its reference and sets vb for every channel's follower
sink, so no current enters the array from outside except through vdd (*Olobank
filterbank architecture*, Bias generator, ladder and array, and Tiler).

``olobank views arrayN`` writes the GDS, both netlists and the LEF of an array
of 2 to 64 channels from one description, as long as its cap_cmim keeps MIM.gR
(at most 60 channels at the default sizes, see The largest array). ``array4``,
``array8`` and ``array10`` are signed off in ``signoff/array.toml``.

Ports
-----

Every port is labelled on Metal3 in the top cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
     - Label on
   * - vin
     - common input of every channel
     - channel 0's vin strap
   * - vb
     - follower bias, set by the bias cell
     - channel 0's vb strap
   * - out0 to outN-1
     - channel outputs, lowest fc first
     - each channel's follower source track
   * - vcm
     - common-mode reference
     - channel 0's vcm strap
   * - vdd, vss
     - supplies
     - channel 0's straps
   * - trim_top, trim_bottom
     - the ladder's top and bottom taps, left open in normal use and available
       to override the ends
     - the lines from the taps to the bias cell, in the strip

Floorplan
---------

.. list-table::
   :header-rows: 1

   * - Part
     - Size and place
   * - channel
     - 90.56 by 132.09 um at a pitch of 90.56 um. The straps run 1 um past the
       rest of the cell at each side, so that the cap arrays of neighbours keep
       2 um between their TopMetal1 (TM1.b, 1.64 um) and their p+ rings 2.06 um
   * - ladder
     - one segment 1 um below each channel but the last, its a head under the
       channel's vf tap (``array8``'s is the ``ladder_segment`` unit, 79.76 by
       2.7 um with its ring; see Ladder step)
   * - taps
     - a Metal2 wire from each vf tap down to the a head below it, or to the
       b head of the segment on its left where that lies lower, with a Via2 on
       vf, and a Metal2 wire from each segment's b head to the next tap
   * - segment rings
     - a Metal2 drop from the top of each ring's left side to the vss strap
   * - top line
     - Metal3, 1.2 um below the rings, from the top tap back to the strip
   * - bias cell
     - turned a quarter clockwise, 239.08 by 128.58 um, at the left end with its
       top 7.2 um below the channels' top. Its ports, which face its left edge
       in the cell, come out of its upper edge
   * - strip
     - 7.2 um between the bias cell and channel 0, with one Metal4 riser each
       for vdd, vss, vb, bottom and top. The bias ports run up over the cell to
       five Metal3 lines, the leftmost port on the highest line so that no port
       crosses another's line, and on to their risers. The vdd, vss and vb
       straps of channel 0 and the bottom and top lines reach the same risers,
       each joined by a Via3

The array is 246.28 + 90.56 N um wide. It is 137.59 um high where each segment
is one body, and 141.19 um high with the three bodies of ``array4``.

.. list-table::
   :header-rows: 1

   * - Array
     - Width (um)
     - Area (um2)
     - Channels' share
   * - array4
     - 608.52
     - 85,917
     - 56%
   * - array8
     - 970.76
     - 133,567
     - 72%
   * - array10
     - 1,151.88
     - 158,487
     - 75%

The areas are the figures arrayN.area_um2 of ``signoff run
signoff/array.toml --only drc,lvs,pex,lef`` at commit 6f67794 (``array8`` and
``array10`` as at commit 2bb9bba). Before commit 2bb9bba the bias cell stood
upright at the left end and set the array's height to 244.58 um (array8 210,402
um2 at commit 56ca4ae). Turned, it fits beside the channels, which saves 37% of
array8.

Netlists
--------

Both netlists of an array hold the subcircuits ``channel``, its segment
(``ladder_segment`` in ``array8``, ``ladder_segment_nN`` in the others) and
``bias`` first and then the array with one instance for each placed cell: ``bias``,
``c0`` to ``cN-1`` and ``s0`` to ``sN-2``. The taps are the nets
``trim_bottom``, ``tap1`` to ``tapN-2`` and ``trim_top``, and vref is an inner
net. No instance carries m=. The GDS holds the three cells as sub-structures
named after the array (``array8_channel`` and so on) without their labels, so
only the top cell's labels name nets, and the LEF is written from the flattened
layout. ``make lef-read`` has OpenROAD read each array's LEF after the kit's
technology LEF (array8 with 15 pins and 6,078 obstructions).

Joins
-----

The tiler checks its own joins before any view is written, in the generator's
model of the array. Every placed cell is reduced to its ports on their metal,
and the tiler's wires and vias are joined to them by touch and by cut. The
check fails unless:

* no two placed cells overlap, and each channel abuts the previous one at the
  pitch, at the same height;
* each strap is one line of N pieces from the left edge of channel 0 to the
  right edge of channel N-1, at one height;
* the wires and ports form exactly the array's nets, so that tap k reaches
  channel k's vf, the segments' heads on either side and, at the ends, the bias
  cell's bottom or top port, and nothing else;
* each top label lies on metal of its own net, and every port of the array
  carries exactly one label.

``cargo test -p design`` holds this for 2, 4 and 60 channels and for the three
signed-off arrays. Each condition is also broken by one small change to a built
``array4``, which must fail with that condition's own message: a channel moved
by one grid step (5 nm) in each of the four directions, a segment moved one
step into its channel, a pitch one step off the channel width, a strap one step
short of either channel edge, a Metal2 bridge across one segment, the riser of
tap 1 moved onto channel 2, and a label one step off its metal, on another
layer, on another net or naming no net, and a port whose label is taken out
or doubled. An array with a channel count outside
2 to 64, a lost owner, a placement of no cell or no ports fails as well.

Ladder step
-----------

Every array spans the plan's band, 20 to 100 kHz at tt, so its design ratio
r = (f_top/f_bottom)^(1/(N-1)) and the tap step dV that sets it fall with
ln r, as 1/(N-1). The bias cell and its ladder current I_L are the same in
every array, so the tiler scales the segment. ``array8``'s segment is one rppd
unit, the 0.8 by 77 um body of which R_ptat is made. The segment of an
N-channel array has 7/(N-1) times its resistance, so every ladder holds seven
units from bottom to top tap and the top tap sits at the same voltage. The
step keeps the PTAT ratio of the bias cell, because the unit and the segments
share one sheet, and the heads are 0.35% of a unit.

A segment of more than one unit is folded into the fewest odd count of bodies
no longer than the unit, 1.8 um apart in one ring and joined on Metal1 at
alternate ends. a stays at the left of the top body and b at the right of the
bottom one, and only a and b carry Metal2, so the tap from vf to the b head on
its left passes over the inner joins. Body lengths are set from the rppd's
hand resistance at res_typ, heads included, on the 5 nm grid.

.. list-table::
   :header-rows: 1

   * - Array
     - Bodies
     - Body length (um)
     - Step against ``array8``
   * - array2
     - 7
     - 77.0
     - 7.000
   * - array3
     - 5
     - 53.82
     - 3.500
   * - array4
     - 3
     - 59.83
     - 2.333
   * - array8
     - 1
     - 77.0
     - 1
   * - array10
     - 1
     - 59.83
     - 0.778
   * - array60
     - 1
     - 8.895
     - 0.1186

The spacing bench (``benches/spacing.py``) runs one .ac of each extracted
array at tt, on its own bias cell and ladder, with vin driven on vcm and every
output at the permitted load (1 pF in parallel with 10 Mohm). It reads every
channel's centre frequency from that one grid of 200 points a decade from 5 to
400 kHz. No row reads it, so ``signoff run`` leaves it out. Figures of
``taskset -c 2-5 signoff sim --corner tt signoff/array.toml spacing`` at
commit 93a4a77 (51 s for the three arrays once extracted):

.. list-table::
   :header-rows: 1

   * - Figure
     - array4
     - array8
     - array10
   * - fc0 to fcN-1 (kHz)
     - 20.83, 34.48, 56.43, 90.77
     - 20.83, 25.88, 32.07, 39.69, 49.00, 60.34, 74.07, 90.57
     - 20.79, 24.62, 29.13, 34.42, 40.64, 47.91, 56.38, 66.23, 77.64, 90.77
   * - design ratio r
     - 1.7100
     - 1.2585
     - 1.1958
   * - adjacent ratios
     - 1.655 to 1.609
     - 1.242 to 1.223
     - 1.184 to 1.169
   * - worst ratio error (%)
     - 5.93
     - 2.85
     - 2.23
   * - fc_top/fc_bottom
     - 4.357
     - 4.347
     - 4.366

Every array now spans the same 20.8 to 90.8 kHz, and ``array4`` no longer
holds the lower half of ``array8``'s band (20.8, 25.9, 32.1 and 39.7 kHz
before, *Design review*, finding 26). The span is short of 5 by the same 13% in
every array, because every ratio lies below its design value and falls from
the bottom pair to the top. The whole shortfall is spread over N-1 pairs, so
``array4`` loses the most in each. Centring dV on the ratio measured on the
extracted ``array8`` (*Design review*, finding 25) belongs to the ratio bench.

The grid was checked once against a second simulation on the bench's extracted
netlist, an .ac of 4,000 points a decade around each peak of ``array8``. It gave 20.832
and 90.572 kHz for channels 0 and 7, 0.006% and 0.004% from the bench. The
lower four channels of ``array8`` also agree, to the three figures given, with
the fifth review's own probe of the earlier ``array4``, whose taps sat at the
same voltages.

Supply current
--------------

The idd bench runs the extracted ``array8`` with wire resistance at 3.3 V, with
vcm at 2.0 V, vin at vcm and every output open. It has two cases. In the bias
case nothing else is driven, and every channel's tail current comes from its
own tap of the ladder. In the trim case a source on trim_top drives the top tap
and vin carries an AC amplitude of 1 V. The source's voltage is searched until
fc of out7 lies within 0.2% of 100 kHz, the tolerance of the channel's own
searches. The search starts at the bias case's top tap voltage and takes secant
steps on log fc against the voltage, the first with the slope of the log tail
current between taps 6 and 7, and fails after 10 searches. Each search measures
fc as the channel's searches do, with an .ac over a factor of 4 either side of
the expected fc and a second one around the peak. A .op at the voltage found
then gives the figures. supply_per_channel reads idd_per_channel_ua of the trim
case, which is the current from vdd plus the magnitudes of the currents of the
trim, vcm and vin sources, divided by 8. A source that sinks current is counted
as well, so the figure can never fall below the array's own draw.

Figures of ``taskset -c 4-7 signoff sim -j 3 signoff/array.toml idd`` at commit
6135208:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - supply per channel, trim case (uA, limit 4.0)
     - 0.512
     - 0.459
     - 0.633
   * - all sources, trim case (uA)
     - 4.095
     - 3.671
     - 5.065
   * - from vdd, trim case (uA)
     - 4.073
     - 3.615
     - 5.040
   * - trim source into trim_top (nA)
     - 21.7
     - 55.3
     - -24.8
   * - top tap, trim case and bias case (V)
     - 0.4611 and 0.4573
     - 0.5413 and 0.5308
     - 0.3347 and 0.3387
   * - fc of out7, trim case (kHz)
     - 100.02
     - 99.97
     - 100.03
   * - tail unit current of channel 7, trim case (nA)
     - 21.08
     - 21.64
     - 22.36
   * - channels with their followers, trim case (uA)
     - 3.183
     - 2.881
     - 3.861
   * - parts against the sources, trim case (%)
     - 0.008
     - 0.009
     - 0.008
   * - searches
     - 3
     - 3
     - 3
   * - supply per channel, bias case (uA)
     - 0.493
     - 0.408
     - 0.646
   * - whole array, bias case (uA)
     - 3.948
     - 3.267
     - 5.169
   * - channels with their followers, bias case (uA)
     - 3.057
     - 2.532
     - 3.990
   * - parts against the current from vdd, bias case (%)
     - 0.008
     - 0.010
     - 0.008
   * - tail unit current of channel 7, bias case (nA)
     - 19.00
     - 15.75
     - 24.45
   * - tail unit current of channel 0 (nA)
     - 4.058
     - 3.354
     - 5.359
   * - followers (uA)
     - 1.303
     - 1.079
     - 1.714
   * - ladder current I_L (uA)
     - 0.319
     - 0.265
     - 0.419
   * - bias cell without I_L (uA)
     - 0.571
     - 0.469
     - 0.760

The followers, I_L, the rest of the bias cell and channel 0 agree between the
two cases within 0.1%, so they are given once, from the trim case.

supply_per_channel is met at every corner. The bias case puts channel 7 at
90%, 72% and 110% of its 100 kHz current at tt, slow_cold and fast_hot. The
trim raises the top tap by 3.8 and 10.5 mV at tt and slow_cold, and lowers it
by 3.9 mV at fast_hot, where the source sinks part of I_L. Against the bias
case the supply per channel rises by 3.7% and 12.4% and falls by 2.0%, because
the tails of the upper channels follow the top tap and the trim current itself
is at most 1.5% of the total. The channel's own idd bench finds its 100 kHz
setting at a tail unit current of 21.2, 21.8 and 22.3 nA (the channel report),
and channel 7 of the array sits within 0.8% of those. At tt ``signoff sim
signoff/channel.toml idd --corner tt`` at commit 6135208 gave iset_100k_na =
21.18 nA, 0.5% above the array's 21.08 nA.

The bench also sums the currents of the tail units of each channel (gate on its
tap), the eight followers, the bias cell's PMOS into the top tap and its other
PMOS on vdd, and in the trim case the magnitude of the trim current. It fails
unless they add up to the current of the sources within 2% in each case. By
hand, the tails of eight channels whose tail current rises by one ratio q per
tap carry 22 I_0 (q^8 - 1)/(q - 1). In the bias case at tt, with I_0 = 4.058
nA and q = (19.00/4.058)^(1/7) = 1.2468, that is 1.750 uA against 1.754 uA
from the bench. In the trim case, with q = (21.08/4.058)^(1/7) = 1.2654, it is
1.875 uA against 1.880 uA.

The .ac decks of the search start their .op from the bias case's net voltages
(.nodeset), which takes one .op of the extracted array from 16 s of gmin
stepping to about 1 s. One .ac of about 200 points then adds 6 s, and each
search needs two. Nets joined only to rppd units take no nodeset, because KLU
aborts on one there. The .op of the figures steps gmin from the start, as in
the bias case, since from the nodesets it read the current from vdd 0.07% low.
The bench took 79, 82 and 76 s at tt, slow_cold and fast_hot with the three
run together on four cores, and 74, 79 and 74 s with two at a time on two cores
(``taskset -c 4,5 signoff sim -j 2``), against about 19 s for the bias case
alone.

Crossings of the corners
------------------------

``signoff sim -j 4 signoff/crossings.toml idd`` with the bench of commit
6135208 ran both cases of the idd bench on the extracted ``array8`` at the five
crossings of the corners. In the trim case the supply per channel lies between
0.489 uA (slow_bcs) and 0.591 uA (fast_wcs), each search ended after three
steps, and the parts add up within 0.034% at each. The bias case had given
0.493 to 0.525 uA at commit 4df7ab8 (*Channel at the crossings of the
corners*, Arrays).

Generation benchmark
--------------------

``make bench`` times ``olobank views`` of ``array10`` and ``array60`` against
drawing the same transistors with the kit's own PCells (``nmosHV`` and
``pmosHV`` of the SG13_dev library, w, l and ng from the array's netlist, one
flat instance each, written to a GDS). Five runs of each side, pinned to two
cores with ``taskset -c 2,3 make bench`` at commit 01f5f6f while other runs
shared the machine:

.. list-table::
   :header-rows: 1

   * - Figure
     - array10
     - array60
   * - sg13_hv_nmos and sg13_hv_pmos
     - 594 and 189
     - 3,394 and 989
   * - PCell variants
     - 18
     - 18
   * - ``olobank views``, median (ms)
     - 30.3
     - 86.5
   * - PCells and GDS, median (ms)
     - 52.8
     - 79.6
   * - PCells over ``olobank``
     - 1.7
     - 0.9

The two sides do different work. ``olobank`` writes all four views of the
whole array, rings, routing, capacitors and resistors included, and is timed
around its process. The PCell side draws only the transistors and is timed
inside the process, without the 0.3 s that the import of the library takes.
The PCell time grows little with the array, because it is spent in making the
18 variants, and the instances only refer to them. The ratio moves with the
load on the machine. Earlier runs of the same bench with ``array64`` in place
of ``array60``, while other runs shared the machine, gave 1.4 to 2.5 for
``array10`` and 0.8 to 1.6 for ``array64``.

The largest array
-----------------

MIM.gR is the kit's recommended maximum of cap_cmim area on one chip, 174,800
um2. Each channel holds 2,895 um2 and the bias cell 800 um2, so an array of 60
channels holds 174,515 um2 and is the largest under the rule, and that only on
a die with no other cap_cmim. The tiler measures the cap_cmim of every array
that it builds, and ``olobank views`` refuses a larger one with the rule and
the largest array in its message and writes nothing (``array61`` holds 177,410
um2). Smaller capacitors (``--set cap_unit``) let more channels through, up to
the tiler's own 64.

``array60`` was checked once outside CI with ``taskset -c 2,3 signoff run
signoff/array60.toml -j 2 --only drc,lvs,lef`` on the views of commit 6f67794,
while other runs shared the machine. It covers 781,495 um2 (5,679.88 by 137.59
um). Every check passed, MIM.gR included: drc in 88 s, lvs in 260 s and lef in
8 s. ``array64``, checked in the same way at commit 2bb9bba, is 6,042.12 um
wide and failed on MIM.gR alone with 186,096 um2.

Open points
-----------

* Every array spans 20.8 to 90.8 kHz at tt, 13% short of the band, and its
  top channel lies off the channel's 100 kHz setting, until dV is centred on
  the measured ratio (Ladder step). The ratio, sweep and mismatch rows of the
  array wait for their benches, and the shorted-tap fault for the tiler code
  that draws it.
* The bias cell keeps its own floorplan, a column 239 um long, and fills the
  left 246 um of every array. Redrawn to the channel's height, it would take
  about half of that.
