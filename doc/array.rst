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
     - 90.56 by 140.09 um at a pitch of 90.56 um. The straps run 1 um past the
       rest of the cell at each side, so that the cap arrays of neighbours keep
       2 um between their TopMetal1 (TM1.b, 1.64 um) and their p+ rings 2.06 um
   * - ladder
     - one segment 1 um below each channel but the last, its a head under the
       channel's vf tap (the segment of each array is scaled from the
       ``ladder_segment`` unit, 79.76 by 2.7 um with its ring; see Ladder step)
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

The array is 246.28 + 90.56 N um wide. It is 145.59 um high where each segment
is one body (``array10``), and 149.19 um high with the three bodies of
``array4`` and ``array8``.

.. list-table::
   :header-rows: 1

   * - Array
     - Width (um)
     - Area (um2)
     - Channels' share
   * - array4
     - 608.52
     - 90,785
     - 56%
   * - array8
     - 970.76
     - 144,828
     - 70%
   * - array10
     - 1,151.88
     - 167,702
     - 76%

The areas are the figures arrayN.area_um2 of ``signoff run signoff/array.toml``,
run by ``.ci/run`` on a clean clone of commit 77a8fa1, whose views are those of
commit ca0e852. Before commit 2bb9bba the bias cell stood upright at the left
end and set the array's height to 244.58 um (array8 210,402 um2 at commit
56ca4ae). Turned, it fits beside the channels, which saved 37% of array8.

Netlists
--------

Both netlists of an array hold the subcircuits ``channel``, its segment
(``ladder_segment_nN``) and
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

Every array is drawn for the plan's band of 20 to 100 kHz, so its design ratio
r = (f_top/f_bottom)^(1/(N-1)) and the tap step dV that sets it fall with
ln r, as 1/(N-1). The bias cell and its ladder current I_L are the same in
every array, so the tiler scales the segment. Its unit is the 0.8 by 77 um
rppd body of which R_ptat is made. ``array8`` steps by 1.10 units, the step
centred on the measured ratio (Adjacent ratio), and the segment of an
N-channel array has 1.10 x 7/(N-1) units, so every ladder holds 7.7 units from
bottom to top tap and the top tap sits at the same voltage. The step keeps the
PTAT ratio of the bias cell, because the unit and the segments share one sheet,
and the heads are 0.35% of a unit.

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
     - Step (units)
   * - array2
     - 9
     - 65.84
     - 7.700
   * - array3
     - 5
     - 59.225
     - 3.850
   * - array4
     - 3
     - 65.84
     - 2.567
   * - array8
     - 3
     - 28.06
     - 1.100
   * - array10
     - 1
     - 65.84
     - 0.856
   * - array60
     - 1
     - 9.81
     - 0.1305

The spacing bench (``benches/spacing.py``) runs one .ac of each extracted
array at tt, on its own bias cell and ladder, with vin driven on vcm and every
output at the permitted load (1 pF in parallel with 10 Mohm). It reads every
channel's centre frequency from that one grid of 200 points a decade from 5 to
400 kHz. No row reads it, so ``signoff run`` leaves it out. Figures of
``taskset -c 6,7 signoff sim -j 2 --corner tt signoff/array.toml spacing`` on a
clean clone of commit 77a8fa1, whose views are those of commit ca0e852:

.. list-table::
   :header-rows: 1

   * - Figure
     - array4
     - array8
     - array10
   * - fc0 to fcN-1 (kHz)
     - 21.54, 37.95, 66.42, 115.01
     - 21.54, 27.47, 34.99, 44.52, 56.58, 71.80, 90.95, 114.90
     - 21.50, 25.98, 31.38, 37.89, 45.71, 55.11, 66.37, 79.85, 95.93, 115.06
   * - design ratio r
     - 1.7100
     - 1.2585
     - 1.1958
   * - adjacent ratios
     - 1.761 to 1.732
     - 1.275 to 1.263
     - 1.208 to 1.199
   * - worst ratio error (%)
     - 3.01
     - 1.33
     - 1.06
   * - fc_top/fc_bottom
     - 5.339
     - 5.333
     - 5.352

Every array spans the same 21.5 to 115.1 kHz, a factor of 5.33 to 5.35, with
the trims open. Every adjacent ratio lies above its design value, and the
ratio falls from the bottom pair to the top by 1.7% in ``array4``, 0.9% in
``array8`` and 0.8% in ``array10``. The reference step of 1.10 units was
centred on the channel with 8/2 um inputs and diodes (Adjacent ratio,
Results), so the factor lies 7% above the band's 5. Channel 0 sits at 21.5
kHz on the bias cell's reference current, 8% above the plan's 20 kHz, and
trim_bottom and trim_top move the ends where an application needs them.

With one unit for ``array8`` (commit 93a4a77) the same bench put every array
between 20.8 and 90.8 kHz, spans of 4.36, 4.35 and 4.37 and worst errors of
5.93%, 2.85% and 2.23%. The grid was checked then against a second simulation
on the bench's extracted netlist, an .ac of 4,000 points a decade around each
peak of ``array8``. It gave 20.832 and 90.572 kHz for channels 0 and 7, 0.006%
and 0.004% from the bench.

Adjacent ratio
--------------

The ratio bench is the plain deck ``benches/ratio.sp`` with the post script
``benches/ratio.py``. It runs the extracted ``array8`` with wire resistance on
its own bias cell and ladder, with vin at vcm (2.0 V) carrying an AC amplitude
of 1 V, every output at the permitted load and the trims open. One .ac of 200
points a decade from 5 to 400 kHz holds every channel's peak, which the
project's peak measurement refines by a parabola on the log-frequency grid.
ratio_error_pct is the worst |fc(k+1)/fc(k) / r - 1| over the seven pairs,
with r = 5^(1/7) = 1.2585. The bench fails when an output has no peak inside
the grid. The deck probes no inner net, because a planted short between two
taps removes a tap's net from the extracted netlist.

The bench runs at the three corners for fc_ratio and in 10 fixed-seed mismatch
samples at tt for fc_ratio_mismatch. ``signoff`` loads the kit's ``_mismatch``
sections for the samples, and the kit gives mismatch for every device that the
array holds. The sg13_hv MOS devices vary in threshold and current factor with
their gate area. Each rppd instance draws its own sheet, width and length
(0.35% between two 0.8 by 77 um units in one sample), and each cap_cmim
instance its own area factor (0.1% sigma for a 9.075 um unit). All three were
sampled, with the extracted wiring left nominal.

Centring
~~~~~~~~

dV was first set from the kappa of the tail units (*Bias cell*, Choice of M,
R_ptat and the mirror ratios), with one unit per segment of ``array8``. The
tail units run at kappa 0.71 to 0.73, and fc rises as I_f to a power near 0.95,
so every ratio fell short of r and the shortfall grew with the channel's
current. ``signoff sim signoff/array.toml ratio`` on the views of commit
5a7a3cc gave, at tt, ratios from 1.2421 at the bottom pair to 1.2227 at the
top (-1.30% to -2.85%), 2.81% and 3.21% worst at slow_cold and fast_hot, and
in the 10 samples a worst of 4.57 to 7.36%. The step of ``array8`` was then
lengthened until the two end pairs lay equally far either side of r at tt,
which scales every ln ratio by 2 ln r / (ln 1.2421 + ln 1.2227) = 1.10. The
tiler applies the same factor to every array (``REFERENCE_STEP`` in
``crates/design``, Ladder step).

Results
~~~~~~~

Figures of ``signoff run signoff/array.toml`` on the views of commit ca0e852,
with the 16/1 um inputs and diodes of the channel:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - ratio_error_pct (limit 8)
     - 1.33
     - 1.35
     - 0.79
   * - fc_bottom and fc_top (kHz)
     - 21.54, 114.90
     - 17.67, 94.33
     - 26.36, 135.89
   * - ratio of pairs 0 to 6
     - 1.2752, 1.2736, 1.2724, 1.2709, 1.2691, 1.2666, 1.2633
     - 1.2755, 1.2738, 1.2726, 1.2711, 1.2692, 1.2666, 1.2634
     - 1.2685, 1.2668, 1.2661, 1.2647, 1.2631, 1.2610, 1.2580
   * - fc_top/fc_bottom
     - 5.333
     - 5.338
     - 5.155
   * - peak gain, least and greatest
     - 0.769, 0.816
     - 0.752, 0.791
     - 0.783, 0.839

The corners move the band by the reference current (fc_bottom from 17.7 to
26.4 kHz), and the ratios by 0.6% at most, because dV follows VT through the
PTAT current and both resistors share one sheet. fast_hot runs lowest, since
kappa falls with temperature. Every output peaks near the follower's gain, so
vin reaches every channel's gyrator (*Design review*, finding 8).

The reference step of 1.10 units was centred on the channel with 8/2 um inputs
and diodes, whose pairs at the top of the band lay in moderate inversion. With
16/1 um devices gm follows the tail current more closely there, so the ratios
now lie between 0.04% below and 1.35% above 1.2585, the widest at the bottom
pair, and the band reaches 114.9 kHz at tt.

.. list-table::
   :header-rows: 1

   * - Sample
     - ratio_error_pct
     - worst pair
     - fc_bottom and fc_top (kHz)
   * - 1
     - 1.49
     - 2
     - 22.65, 114.76
   * - 2
     - 3.07
     - 4
     - 18.99, 101.58
   * - 3
     - 3.96
     - 2
     - 20.14, 106.24
   * - 4
     - 3.70
     - 2
     - 24.55, 137.95
   * - 5
     - 3.25
     - 5
     - 21.93, 118.58
   * - 6
     - 5.14
     - 4
     - 17.25, 92.45
   * - 7
     - 6.00
     - 4
     - 19.81, 110.68
   * - 8
     - 5.15
     - 1
     - 25.18, 141.53
   * - 9
     - 3.15
     - 2
     - 22.00, 109.00
   * - 10
     - 4.96
     - 4
     - 18.59, 101.02

Every sample holds the 8% of fc_ratio_mismatch, the worst at 6.00%. The band
moves far more than any ratio (fc_bottom from 17.3 to 25.2 kHz), mostly with
the bias cell's reference and the replica, which shift every channel together.

Hand check
~~~~~~~~~~

``tests/python/test_ratio_hand.py`` runs the bench's own deck on the flat
schematic of ``array8`` at tt, and a .op of the same circuit for the step
across segment 3 and the kappa of one gm2 tail unit of channels 3 and 4
(VT gm/Id). By hand the pair's current ratio is exp(kappa dV / VT). With the
test of commit 77a8fa1 on its own views (those of commit ca0e852) dV is 8.694
mV and kappa 0.7264 and 0.7240, which gives 1.2760 against the .ac ratio
1.2717, 0.3% apart (limit 2%). The difference is the power of about 0.99 with
which fc follows the tail current. A doubled or halved dV, or the pair taken
the other way round, is more than 2% off.

Crossings of the corners
~~~~~~~~~~~~~~~~~~~~~~~~

``taskset -c 0 signoff sim signoff/crossings.toml ratio`` and ``taskset -c 0,1
signoff sim signoff/crossings.toml idd`` ran the ratio bench and the idd bench
on the extracted ``array8`` of commit ca0e852 at the five crossings of the
corners (*Channel at the crossings of the corners*, Arrays):

.. list-table::
   :header-rows: 1

   * - Crossing
     - ratio_error_pct
     - fc_bottom and fc_top (kHz)
     - supply per channel, trim case and bias case (uA)
   * - sf
     - 1.26
     - 21.39, 113.52
     - 0.500, 0.517
   * - fs
     - 1.39
     - 21.70, 116.28
     - 0.498, 0.518
   * - tt at 3.6 V
     - 1.45
     - 21.67, 116.51
     - 0.502, 0.523
   * - ss with bcs
     - 1.39
     - 26.03, 138.40
     - 0.482, 0.523
   * - ff with wcs
     - 0.72
     - 17.91, 92.54
     - 0.565, 0.549

Every crossing holds fc_ratio and supply_per_channel, each trim search ended
within three steps, and the parts of the supply add up within 0.036%. The
worst pair is the bottom one at each.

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

Figures of ``signoff run signoff/array.toml``, run by ``.ci/run`` on a clean
clone of commit 77a8fa1, whose views are those of commit ca0e852:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - supply per channel, trim case (uA, limit 4.0)
     - 0.499
     - 0.436
     - 0.626
   * - all sources, trim case (uA)
     - 3.989
     - 3.491
     - 5.012
   * - from vdd, trim case (uA)
     - 3.962
     - 3.482
     - 4.930
   * - trim source into trim_top (nA)
     - -27.2
     - 8.2
     - -81.9
   * - top tap, trim case and bias case (V)
     - 0.4577 and 0.4629
     - 0.5376 and 0.5359
     - 0.3311 and 0.3453
   * - fc of out7, trim case (kHz)
     - 100.00
     - 99.98
     - 100.00
   * - tail unit current of channel 7, trim case (nA)
     - 19.23
     - 19.35
     - 20.60
   * - channels with their followers, trim case (uA)
     - 3.072
     - 2.748
     - 3.751
   * - parts against the sources, trim case (%)
     - 0.008
     - 0.009
     - 0.008
   * - searches
     - 3
     - 2
     - 3
   * - supply per channel, bias case (uA)
     - 0.517
     - 0.428
     - 0.677
   * - whole array, bias case (uA)
     - 4.139
     - 3.425
     - 5.413
   * - channels with their followers, bias case (uA)
     - 3.249
     - 2.690
     - 4.234
   * - parts against the current from vdd, bias case (%)
     - 0.008
     - 0.009
     - 0.008
   * - tail unit current of channel 7, bias case (nA)
     - 22.18
     - 18.38
     - 28.49
   * - tail unit current of channel 0 (nA)
     - 4.061
     - 3.356
     - 5.363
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
115%, 95% and 138% of its 100 kHz current at tt, slow_cold and fast_hot. The
trim lowers the top tap by 5.2 and 14.3 mV at tt and fast_hot, where the source
sinks part of I_L, and raises it by 1.7 mV at slow_cold. Against the bias case
the supply per channel falls by 3.6% and 7.4% at tt and fast_hot and rises by
1.9% at slow_cold, because the tails of the upper channels follow the top tap
and the trim current itself is at most 1.6% of the total. The channel's own idd
bench finds its 100 kHz setting at a tail unit current of 19.22, 19.48 and
20.46 nA in the same run (figure iset_100k_na), and channel 7 of the array sits
within 0.7% of those.

The bias cell draws I_L and the currents of its core, mirrors, replica and
follower, 0.890 uA at tt. That is 21.5% of the array's 4.139 uA in the bias
case, and 21.4% and 21.8% at slow_cold and fast_hot. Every array carries the
same bias cell, so its share falls with N, to about 35% in ``array4`` and 18%
in ``array10`` at tt if each channel draws the 0.406 uA that a channel of
``array8`` draws on average with its follower. The followers take 31.5% of
``array8`` and the channels' tail units 47.0%.

The bench also sums the currents of the tail units of each channel (gate on its
tap), the eight followers, the bias cell's PMOS into the top tap and its other
PMOS on vdd, and in the trim case the magnitude of the trim current. It fails
unless they add up to the current of the sources within 2% in each case. By
hand, the tails of eight channels whose tail current rises by one ratio q per
tap carry 22 I_0 (q^8 - 1)/(q - 1). In the bias case at tt, with I_0 = 4.0621
nA and q = (22.181/4.0621)^(1/7) = 1.2744, that is 1.940 uA against 1.946 uA
from the bench (channels less followers). In the trim case, with q =
(19.230/4.0610)^(1/7) = 1.2488, it is 1.765 uA against 1.768 uA.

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

Sweep
-----

The sweep bench runs the extracted ``array4`` on its own bias cell and ladder
under a downward hyperbolic sweep and finds the time at which each channel's
envelope peaks. Its deck (``benches/sweep.sp``) holds vdd, vss and vcm at
2.0 V, leaves vb and both trims to the array, and loads every output with the
permitted load. The input is vcm + A sin((2 pi/a) ln(1 + a t/T0)), whose
period T(t) = T0 + a t grows linearly from T0 = 10 us (100 kHz) to T1 = 250 us
(4 kHz) over D = 2 ms, so a = (T1 - T0)/D = 0.12. The deck first runs an .ac of
200 points a decade from 5 to 400 kHz, from which each channel's fc is measured
as in the spacing bench, and then the transient with a step of 0.25 us. The
outputs are linearized onto that step and written together with the sweep
frequency 1/T(t), so the post script (``benches/sweep.py``) reads the sweep
from the deck and never restates it.

The amplitude A is 20 mV. At 50 kHz the channel's 1% THD input is 50.1 to
60.9 mV over the corners, where its gain is 1.0 to 1.2 dB compressed
(*Gyrator channel*, Results). Compression grows about as the square of the
input, so at 20 mV it is below 0.2 dB. A swept channel also reaches only about
60% of its steady output (the envelope heights below), which keeps its tank
further inside the linear range.

The script subtracts each output's value at t = 0, which is the .op, takes the
magnitude of the analytic signal (``scipy.signal.hilbert``) as the envelope,
and places its peak at the vertex of a parabola through the three highest
samples. sweepK_hz is the sweep frequency at that time. A peak is resolved to
one period of its channel at fc, or to the step where that is longer. The step
gives 40 samples a period at 100 kHz, so the periods of ``array4`` (7.4 to 56.6
us over the corners) set the resolution. order_ok is 1 when the channels,
taken in order of falling fc, peak one after another, each more than its own
resolution after the channel above. Adjacent peaks lie 2.9 to 4.5 periods of
the lower channel apart at every corner, so the order is read with a margin
of more than two. The script exits non-zero when an envelope stays below 5%
of the input amplitude, when it is highest within one resolution of the end of
the run, or when a record or one of its columns is missing or garbled.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - order_ok (row sweep_order, at least 1)
     - 1
     - 1
     - 1
   * - fc0 to fc3 (kHz)
     - 21.54, 37.95, 66.42, 115.01
     - 17.67, 31.15, 54.54, 94.48
     - 26.36, 45.85, 79.36, 135.98
   * - peak0 to peak3 (us)
     - 401.2, 192.0, 74.1, 16.4
     - 504.7, 251.9, 107.7, 28.5
     - 312.8, 144.0, 47.3, 10.4
   * - sweep frequency at the peak over fc
     - 0.798, 0.798, 0.797, 0.726
     - 0.802, 0.798, 0.800, 0.788
     - 0.798, 0.799, 0.804, 0.654
   * - envelope peak (mV)
     - 9.36, 9.36, 9.54, 4.85
     - 9.23, 9.26, 9.55, 7.54
     - 9.43, 9.45, 10.03, 3.39
   * - closest adjacent peaks (us)
     - 57.7
     - 79.2
     - 36.9
   * - sweep_error_pct (channel)
     - 27.36 (3)
     - 21.16 (3)
     - 34.61 (3)
   * - channels_crossed
     - 3
     - 4
     - 3

The figures are those of ``signoff run signoff/array.toml``, run by
``.ci/run`` on a clean clone of commit 77a8fa1, whose views are those of commit
ca0e852. At tt and fast_hot channel 3 lies at 115.0 and 136.0 kHz, above the
sweep's 100 kHz start, so its envelope peaks on the onset of the sweep and not
on a crossing, lower and at 0.73 and 0.65 of its fc. It still peaks first, but
channels_crossed counts only the channels whose fc lies inside the sweep. At
slow_cold channel 3 lies at 94.5 kHz and is crossed.

.. image:: sweep.png

The plot is written by ``make studies`` from the run at tt (its title names
the command and commit). A dashed line marks the time at which the sweep passes
each fc. After its peak each envelope beats, because the channel rings at its
own fc while the sweep moves on.

Lag of the peaks
~~~~~~~~~~~~~~~~

Every channel peaks after the sweep has passed its fc, when the sweep
frequency has fallen to about 0.80 fc, in every channel that the sweep crosses
and at every corner. The lag is that of any
resonator swept in finite time, and it is the same share of fc in every
channel. Near fc the sweep frequency falls at df/dt = -a f^2, so it crosses a
channel's bandwidth fc/Q in 1/(a Q fc), while the envelope settles with the
time constant tau = Q/(pi fc). Their ratio, pi/(a Q^2), is 0.26 for Q = 10 and
a = 0.12, and it does not depend on fc. The complex envelope of an ideal
resonator follows dA/dx = -A + exp(-i mu x^2/2), with x the time from the
crossing in units of tau and mu = 2 a Q^2/pi, so one number sets the lag x_p.
A slow sweep (mu well below 1) peaks 2 tau late, where the sweep frequency
lies below fc by a share of about 2aQ/pi. A fast one rings the channel up like
a step, and the lag falls to 0.62 tau at 2 ms. The sweep frequency at the peak
is fc/(1 + a Q x_p/pi).

``benches/sweep_study.py`` runs the bench's deck, with only its duration
changed, on the schematic ``array4`` of the one-unit ladder at tt
(``build/spice/array4.spice`` with the tt header of ``signoff/array.limits.toml``), and solves the envelope
equation of an ideal resonator of Q 10 for the same sweep. Figures of
``taskset -c 4,5 python3 benches/sweep_study.py build/spice build/study/sweep 2
16 8 4 2 1`` with the script of commit 6363276 on the views of commit
6b945af, two runs at a time on two cores, with the 10 ms
sweep from a run of the same script for that duration alone (``taskset -c 5
python3 benches/sweep_study.py build/spice build/study/sweep10 1 10``):

.. list-table::
   :header-rows: 1

   * - D (ms)
     - a
     - sweep frequency at the peak over fc
     - sweep_error_pct
     - ideal Q 10 (%)
     - envelope peak (mV)
     - run (s)
   * - 1
     - 0.24
     - 0.707 to 0.721
     - 29.28
     - 26.33
     - 6.1 to 8.6
     - 21
   * - 2
     - 0.12
     - 0.788 to 0.800
     - 21.18
     - 19.24
     - 8.1 to 9.9
     - 36
   * - 4
     - 0.06
     - 0.851 to 0.863
     - 14.95
     - 13.48
     - 10.3 to 11.9
     - 66
   * - 8
     - 0.03
     - 0.901 to 0.908
     - 9.87
     - 9.05
     - 12.8 to 13.7
     - 156
   * - 10
     - 0.024
     - 0.916 to 0.922
     - 8.43
     - 7.88
     - 13.5 to 14.1
     - 135
   * - 16
     - 0.015
     - 0.936 to 0.940
     - 6.42
     - 5.80
     - 14.6 to 15.0
     - 276

Every channel peaks in order at every duration. The schematic array's error is
7 to 11% larger than the ideal resonator's, although its Q at tt is 9.7 to 9.9,
and its 2 ms figure lies 0.8 points above that of the extracted array. The
ideal resonator keeps the sweep frequency within 10% of fc from D = 6.8 ms, the
schematic array from about 8 ms, where it holds by 0.13 points, and 10 ms
leaves 1.6 points. The extracted ``array4`` at 8 ms gives 9.45% (channel 0),
with the sweep frequency at 0.905 to 0.912 of fc and the order kept. That run,
``signoff sim --corner tt --at duration=8m signoff/array.toml sweep`` with the
bench of commit 9db60eb on the views of commit 6b945af, outlasted the bench's 5 minutes, so the deck that signoff wrote was
run again with ngspice alone on one core (6 min 43 s) and measured with
``benches/sweep.py``.

On the schematic ``array4`` of the centred step (commit 2763b15, ``taskset -c
2-5 python3 benches/sweep_study.py build/spice DIR 4 16 10 8 4 2 1``) channel 3
lies at 109.2 kHz, above the sweep, and sets sweep_error_pct at every duration
(12.6% at 16 ms, 25.3% at 2 ms). The three channels that the sweep crosses
peak at 0.792 to 0.798 of fc at 2 ms, at 0.905 at 8 ms and at 0.936 to 0.939
at 16 ms, as before.

The 1 ms sweep of the architecture's time budget keeps the order but puts
every peak near 0.71 fc, 29% off on the schematic, and would take about half
of the 2 ms bench's time. An 8 ms sweep meets the 10% with little margin and
takes about 7 minutes of one core at each corner, 20 core-minutes for the
three, against the 15 minutes that the time budget gives all benches of the
array. The bench therefore keeps the 2 ms sweep, whose order is what the row
sweep_order reads, and the 10% is left open.

``tests/python/test_sweep.py`` holds the script to synthetic envelopes without
ngspice. Gaussian bursts at each channel's fc, centred on chosen times, must
give those peak times and the sweep frequency there. Channels swapped in time
and two peaks 0.9 resolutions apart must clear order_ok, and two peaks 1.1
resolutions apart must keep it.
The worst frequency error is picked in either order, an envelope just above
and just below the floor is measured or refused, and a channel above the
sweep's start is not counted as crossed. A channel that never peaks, one
without signal, a garbled or non-uniform transient and a missing column or
file must make the script exit non-zero.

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

* Every array spans 21.5 to 115.1 kHz at tt with the trims open, a factor of
  5.33 to 5.35 against the band's 5, because the reference step of 1.10 units
  was centred on the channel with 8/2 um inputs and diodes. Only the trims set
  the ends exactly (Ladder step).
* Every ratio of ``array8`` lies between 0.04% below and 1.35% above its
  design value at the three corners, so the pairs keep 6.6% of margin against
  8% before mismatch, and the worst of the 10 samples leaves 2.0% (Adjacent
  ratio).
* Under the 2 ms sweep every channel of ``array4`` that the sweep crosses
  peaks when the sweep has fallen to about 0.80 of its fc, where the sweep
  frequency at the peak should lie within 10% of fc. The schematic and
  extracted arrays meet the 10% from an 8 ms sweep, which the time budget does
  not hold (Sweep).
* At tt and fast_hot the top channel of ``array4`` lies at 115.0 and 136.0
  kHz, above the sweep's 100 kHz start, so it peaks on the onset of the sweep
  (Sweep).
* The bias cell keeps its own floorplan, a column 239 um long, and fills the
  left 246 um of every array. Redrawn to the channel's height, it would take
  about half of that.
