Gyrator channel
===============

The channel is the gm-C resonator of the architecture: four source-degenerated
transconductors and two cap_cmim capacitors of 2 pF form a parallel RLC tank at
the node v1, and an NMOS source follower buffers v1 onto the output ``out``.
``olobank::channel`` draws it as one cell from the signed-off primitives and
writes both netlists from the same description, so ``make views`` gives its GDS,
LEF and netlists together. ``signoff run signoff/channel.toml`` checks it in drc,
lvs with device sizes and RC extraction, and every bench runs on the extracted
netlist.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - ``vin``
     - input, biased at vcm
   * - ``out``
     - output, the source of the follower on v1
   * - ``vcm``
     - common-mode reference, 2.0 V in every bench
   * - ``vf``
     - frequency bias, the gate of every tail unit
   * - ``vb``
     - follower bias, the gate of the sink unit
   * - ``vdd``, ``vss``
     - supplies

The permitted load on ``out`` is 1 pF in parallel with 10 Mohm to vss.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - Transconductor
     - Non-inverting input
     - Inverting input
     - Output
     - Tail units
   * - gm1
     - vin
     - vcm
     - v1
     - 1
   * - gm2
     - vcm
     - v2
     - v1
     - 10
   * - gm3
     - v1
     - vcm
     - v2
     - 10
   * - gm4
     - vcm
     - v1
     - v1
     - 1

Each transconductor is the ``pair`` and ``mirror`` blocks of the signed-off
``ota`` (16/1 um inputs and diodes in two fingers, 4/2 um PMOS mirror, dummies
at both ends)
without its tail unit. The tails come from ``tail_bank``, and C1 (v1 to vss) and
C2 (v2 to vss) from ``cap_array``. The follower is an 8/2 um sg13_hv_nmos in two
fingers with its drain on vdd, and its sink is one 10/4 um tail unit with
dummies, mirrored from ``vb``. In the testbench vb comes from a ``replica`` fed
with 200 nA. The body effect sets the follower's gain to about 0.82, which scales
the passband gain and leaves fc and Q alone.

Layout
------

The channel is 90.56 um wide and 140.09 um high. The cap array sets the width
of 88.56 um, and the straps run 1 um past it at each side, so that channels abut
on their straps alone in an array (*Filterbank array*). From the bottom edge up
it holds these rows.

.. list-table::
   :header-rows: 1

   * - Row
     - Contents
   * - straps
     - the vf tap on the bottom edge, then the vss, vb, vin and vcm straps on
       Metal3, 0.6 um wide at a pitch of 1.2 um, from edge to edge
   * - tails
     - ``tail_bank`` on the left; the sink and, above it, the follower on the
       right, each in its own p+ ring
   * - lower transconductors
     - gm2 on the left and gm3 on the right, each mirror above its pair
   * - vdd strap
     - Metal3 from edge to edge between the two rows of mirrors, whose NWells
       are joined across the gap
   * - upper transconductors
     - gm1 and gm4, mirrored about the x axis so that their mirrors face the
       vdd strap
   * - capacitors
     - ``cap_array``, with the C1 bus on its upper edge and the C2 bus on its
       lower edge

Inside each block Metal2 runs vertically and Metal3 horizontally, as in the
primitives. The nets between blocks rise on Metal4, 0.3 um wide, with a Via3 on
every Metal3 track of the same net that a riser crosses, because the Metal2 of
the tail bank and of the pairs fills their interiors. v1 and v2 leave the
TopMetal1 buses through a TopVia1, a Metal5 pad clear of the array's bottom
plate and a Via4, two risers each (one over each column of transconductors),
and the v1 riser on the right goes on to the follower's gate. A Via4 joins the
array's bottom plate to the vss riser. Every p+ ring is joined to the tail
bank's ring on Metal1, and each mirror joins the vdd strap through two Metal2
drops from its ring.

Each mirror's NWell lies exactly NW.f (0.24 um) from the p+ ring of its own
pair, so the space follows the rule value in the rules module. The drawn area is
12,687 um2 against the 20,000 um2 of row area.

gm3 sits at the right edge unless its t3 and t4 risers would then pass the ends
of the tail bank's Metal3 tracks, in which case it moves left until they meet
them. With 6/6 um tail units the narrow pair cannot span from those tracks to
the follower's v1 riser, and the generator refuses the channel.

Testbench
---------

Every bench is a Python command in ``benches/channel.py`` that ``signoff`` runs
once for each corner (mc once for each mismatch sample). It writes ngspice decks
with the corner header and the extracted cells that ``signoff`` supplies, runs
one ngspice thread per deck, and reads the results with ``benches/measure.py``.
vf comes from ``replica`` fed with a current I_set from vdd, vb from a second
``replica`` fed with 200 nA, vcm is a 2.0 V source, and vin carries the ac or
sine drive about 2.0 V. The ac, dr and tune benches run every figure with
``out`` open and at the permitted load, print both with the suffixes ``_open``
and ``_load``, and give each row the worse of the two: the greater for q_max,
fc_low_hz, wc_error_pct and thd_1m4_pct, the lesser for q_min, fc_high_hz and
dr_db. The idd bench runs at 3.3 V at every corner, the others at the corner's
supply.

.. list-table::
   :header-rows: 1

   * - Bench
     - Method
     - Figures
   * - tune
     - a grid of 34 values of I_set from 0.5 nA to 1 uA (ten a decade); at
       each point measured, an .ac over a factor of 30 either side of its
       first-cut fc, then a second .ac of 201 points around its peak. The
       window is followed on every third point of the grid and both ends of
       the sweep, and each end of the run inside it is then found on the whole
       grid. The figures are the ends of the contiguous run with Q inside 7.5
       to 12.5 that holds the 50 kHz setting. The bench fails when that
       setting lies outside the window. Where the run reaches an end of the
       sweep, the fc at that end is the figure and is printed as a bound.
     - fc_low_hz, fc_high_hz
   * - ac
     - secant search on log I_set for 20, 50 and 100 kHz to 0.2%, then the
       refined .ac at each setting. wc_error_pct is the worst, over the three
       settings, of the .ac peak against the damped wc that ``olobank wc``
       computes from the paper's weak-inversion gm, kappa_in kappa_d Ib /
       (2 (1 + kappa_d) VT), for gm2, gm3 and gm4. Each kappa is gm/(gm + gmb +
       gds) of the input device or diode and Ib the current of the
       transconductor's tail units, from an .op of the schematic netlist at the
       same corner and I_set, and C1 and C2 are the cap_cmim units plus every
       extracted capacitance on v1 and v2.
     - q_min, q_max, wc_error_pct
   * - idd
     - .op at the 100 kHz setting; the channel's vdd current, which holds the
       tails and the follower, plus I_set and the 200 nA on vb, which stand in
       for the channel's share of the bias
     - idd_ua
   * - dr
     - .noise at the 50 kHz setting, integrated over the -3 dB band and divided
       by the peak gain; the input amplitude for 1% THD of ``out``, fitted from
       transients of 20 settling and 10 measured periods at 200 steps per
       period; THD at 1.4 mV; the gain compression at the 1% THD input
     - dr_db, thd_1m4_pct, gain_compression_db
   * - mc
     - one .ac of 2,400 points a decade from 30 to 80 kHz per mismatch sample, at
       the permitted load, with I_set fixed at the value that gives 50 kHz at tt
       without mismatch, then the same .ac with vf also held at the tap voltage
       of that setting through 1 ohm
     - q_50k, and fc_50k_held_hz for the mismatch study
   * - law
     - the gm4 tail unit's gate taken to its own replica fed with I_q; I_set
       and I_q searched together for fc of 20, 30, 50, 70 and 100 kHz at Q 10;
       the slope of log I_q against log I_set
     - q_exponent

fc is the peak of a parabola through the three highest samples in log frequency
and dB. Each -3 dB edge is interpolated in the same coordinates, and a response
whose edge lies beyond the grid fails. The second grid of 201 points spans 1.5
times the distance from the centre to each edge found on the first grid, or the
two samples beside the highest one where the peak is narrower than a step of the
first grid.

The 1% THD input is fitted in log amplitude and log THD. For the open output,
one ngspice process runs the transients at 50 and 70 mV, which hold the answer
at every corner, and at 1.4 mV. A line through the two points nearest the
target (the pair across it where there is one) predicts the answer, and one
more transient measures THD there. The fit ends when a measured THD lies within
1% of the target, and the answer is interpolated between that point and its
partner across the target. Near the 1% point THD rises only as the input to
the power 0.5 to 0.6, so an error of 1% in THD is one of about 2% in amplitude
before the interpolation, which brings it well under 0.1%. The loaded output
starts from the open result and slope, with its 1.4 mV point in the same
process. A fit that does not end within four more transients, or whose line
does not rise, gives way to the earlier search, a regula falsi over the whole
range of 10 mV to 0.5 V. The settling time is not shortened. In the records of
the sign-off run at df0e488 at tt, measuring periods 16 to 25 in place of 21 to
30 moved THD by 1.8% at 55.5 mV and from 0.029% to 0.022% at 1.4 mV, so the
transients are still settling after 15 periods.

gain_compression_db is the gain of harmonic 1 at 1.4 mV against its gain at
the 1% THD input, in dB, the latter interpolated in log gain and log amplitude
between the two transients nearest that input. It is not a row. The mc bench takes its fixed I_set, and the tap voltage vf
that the replica gives at it, from a search with the nominal models of the
sample's header, made once per run under a file lock and shared by every sample.

Results
-------

All figures below come from ``signoff run signoff/channel.toml`` at commit
ca0e852, on the netlists that Magic extracted with wire resistance and
capacitance. drc, lvs, pex, lef, every row and the three planted faults passed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - ac.q_min
     - at least 7.5
     - 9.64
     - 9.50
     - 9.76
   * - ac.q_max
     - at most 12.5
     - 10.05
     - 9.86
     - 10.22
   * - ac.wc_error_pct
     - at most 10
     - 3.38
     - 3.73
     - 3.33
   * - idd.idd_ua (3.3 V)
     - at most 4.0
     - 0.847
     - 0.850
     - 0.879
   * - dr.dr_db
     - at least 34
     - 41.49
     - 42.47
     - 42.06
   * - dr.thd_1m4_pct (stretch)
     - at most 0.1
     - 0.0326
     - 0.0307
     - 0.0264
   * - law.q_exponent (stretch)
     - none
     - 1.024
     - 1.022
     - 1.025
   * - tune.fc_low_hz (a bound)
     - at most 20,000
     - 2,694
     - 2,667
     - 2,523
   * - tune.fc_high_hz
     - at least 100,000
     - 2,898,010 (a bound)
     - 2,332,850
     - 2,908,350 (a bound)

The area is 12,687 um2 (limit 20,000). Over 40 mismatch samples at tt, with
I_set fixed at 9.48 nA, Q at 50 kHz lies between 9.01 and 11.14 (row
q_window_mismatch, 7.5 to 12.5), its mean is 9.82 and its spread is 4.5% of
its mean (row q_sigma, stretch, at most 15%). fc spreads by 3.9% of its mean
over the same samples, mostly through the replica's own mismatch, because I_set
and not vf is held. With vf held at the tap voltage of 0.432 V it spreads by
1.5%. The choice of the tail units and the mirror is in *Channel Q under
mismatch*.

In every row the worse load differs from the other by little. The permitted
load raises Q by at most 0.04 and lowers the 50 kHz gain by about 1%, and the
open output gives the lesser dynamic range by 0.2 to 0.3 dB.

At the 1% THD input the passband gain already lies 1.0 to 1.3 dB below its
small-signal value (gain_compression_db, not a row). The tank filters the
harmonics of the transconductors out of ``out``, from which THD is taken, so
the channel compresses well before its output shows 1% of distortion. The
dynamic range is taken at the 1% THD input regardless.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - slow_cold
     - fast_hot
   * - I_set at 20, 50 and 100 kHz (nA, open output)
     - 3.75, 9.48, 19.22
     - 3.80, 9.60, 19.51
     - 4.01, 10.12, 20.48
   * - gain at 50 kHz, open and loaded
     - 0.795, 0.788
     - 0.781, 0.774
     - 0.805, 0.797
   * - C1 and C2 in the wc figure (pF)
     - 2.130, 2.076
     - 2.327, 2.273
     - 1.933, 1.879
   * - wc error at 20, 50 and 100 kHz (%, loaded output)
     - 1.39, 2.15, 3.38
     - 1.46, 2.32, 3.73
     - 1.52, 2.21, 3.33
   * - input for 1% THD at 50 kHz (mV peak, open output)
     - 50.1
     - 51.6
     - 60.9
   * - gain compression at the 1% THD input (dB, open and loaded)
     - 0.96, 1.02
     - 1.19, 1.27
     - 1.07, 1.18
   * - input-referred noise in the -3 dB band (uV rms, open output)
     - 298.4
     - 274.7
     - 339.7
   * - supply current of the tails and of the follower (uA)
     - 0.424, 0.204
     - 0.427, 0.204
     - 0.454, 0.204

The extracted capacitance adds 130 fF to v1 and 76 fF to v2, so C1 and C2 differ
by 54 fF. v1 carries more wiring than v2 (two risers from the top bus, the
follower's gate and the outputs of three transconductors), and the capacitance
between v1 and v2 counts in both. The hand wc lies above the .ac peak at every
setting. Its error grows with the setting, because the devices of gm2 and gm3,
each at about 96 nA at the 100 kHz setting, approach moderate inversion, where
the paper's gm exceeds the gm of the operating point. The rest is of the order
of the gate and junction capacitance of the devices on v1 and v2, which the wc
figure leaves out.

Tuning range
~~~~~~~~~~~~

The channel holds Q inside its window from below the start of the sweep to
above 2 MHz. At the 0.5 nA start Q is 9.55 (tt), 9.41 (slow_cold) and 9.66
(fast_hot), so the window's lower end lies below the sweep, and fc_low is the fc
of the first point, printed as an upper bound. At tt and fast_hot Q is still
inside the window at the 1 uA end of the sweep (8.31 and 9.45 with the open
output, at 2.91 and 2.92 MHz), so fc_high is the fc of that point, printed as a
lower bound. At slow_cold the open output leaves the window above 794 nA, where
the last point inside it gives 2.33 MHz with Q of 7.86, and the loaded output
stays inside it to the end of the sweep. Both rows are met with a margin of
more than a factor of 7. Each run writes the points that it measured to
``tune_sweep_open.txt`` and ``tune_sweep_load.txt`` in the bench's folder.

Second looks
------------

``tests/python/test_channel_hand.py`` and
``tests/python/test_follower_hand.py`` run the benches or the follower alone at
tt on the schematic netlists of ``make views`` and compare figures with hand
values or with a second simulation.

.. list-table::
   :header-rows: 1

   * - Figure
     - Held against
     - Held to
   * - channel supply current at 100 kHz
     - the sum of the tail and follower drain currents, 22 times I_set for the
       tails, and the 200 nA on vb for the follower
     - 1%, 5% and 5%
   * - noise at v1 in the -3 dB band at 50 kHz
     - shot noise in every branch through the tank integral 1/(4 gm4 C)
     - 20% in power
   * - follower gain at 1 kHz, loaded and open
     - gm / (gm + gmb + gds + gds of the sink + 1/10 Mohm)
     - 20%
   * - follower pole with the permitted load
     - the same conductance over 2 pi (1 pF + cgs + csb)
     - 20%
   * - gain compression at 56 mV and 50 kHz
     - ngspice's fourier of the last period of the same transients, and the
       gain at 1.4 mV against the .ac peak
     - 0.05 dB

At tt the follower's gain is 0.812 loaded and 0.820 open, within 0.1% of the
hand values, and its pole with the permitted load lies at 1.51 MHz, 1% below the
hand value (``pytest -s tests/python/test_follower_hand.py`` at commit e20b0a1). The 10 Mohm
load draws about 114 nA at the output's 1.14 V, so the loaded follower carries
about 320 nA. The compression at 56 mV is 1.153 dB from the bench's harmonics
and 1.152 dB from ngspice's fourier, and the gain at 1.4 mV lies 0.005 dB below
the .ac peak of 0.844 (``pytest -s tests/python/test_channel_hand.py -k
compression`` at commit 3e029db). The third second look, wc against the .ac
peak, is the row wc_agreement itself.

Faults
------

The run above caught each planted fault of the channel. With gm4's tail unit at
half width in the tail bank (``gm4_half_mirror``) the ac bench measured Q from
20.7 to 22.1 at the three corners, against 12.5. With NW.f cut to 0.12 um
(``cut_well_spacing``) drc found the four places where a mirror's NWell meets
its pair's p+ ring. The ``ota`` keeps a wider space and stays clean under that
fault.

Studies
-------

``make studies`` runs the ac bench outside sign-off on a schematic with an
8/4 um mirror at the three corners. The first figures below are from commit
6221a4c, before the follower was added, with 4/4 um tail units and the 3/3 um
mirror. The gm4 tail unit at half width was then a variant made by editing the
netlist, and the planted fault ``gm4_half_mirror`` now holds that case on the
extracted channel.

.. list-table::
   :header-rows: 1

   * - Variant
     - Q over 20, 50 and 100 kHz
     - Peak gain at 50 kHz
   * - drawn channel, 3/3 um mirror
     - 9.94 to 10.66
     - 1.06 to 1.10
   * - 8/4 um mirror
     - 13.21 to 18.70
     - 1.44 to 1.70
   * - gm4 tail unit at half width
     - 22.58 to 26.89
     - 2.47 to 2.61

The 8/4 um mirror puts its pole closer to the band, and the extra lag of gm2 and
gm3 takes a quarter to a half of the damping away, so q_high fails at every
corner. At commit e20b0a1, with 10/4 um tail units, the same variant gives Q of
13.18 to 18.70. The mirror of the drawn channel is 4/2 um, chosen with the tail
units in *Channel Q under mismatch*, which also gives the feed bench's THD with
vf fed and held.

Not run here
------------

The crossings of the corners ran once outside CI (the crossings report). The
ratio bench and every figure of the array wait for the bias cell and the tiler.
