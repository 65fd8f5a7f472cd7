Bias cell
=========

The bias cell sets the frequency of every channel in the array. A PTAT core
makes the current I_core = VT ln(M) / R_ptat, and a PMOS mirror copies it into
the ladder current I_L at the top tap, into the reference current I_ref through
a diode-connected tail unit (the replica, whose gate is ``vref``) and into the
follower bias line ``vb``. A follower holds the ladder's bottom tap at vref, so
channel 0 runs at I_ref, and each segment above it raises the gate of the next
channel's tail units by dV = I_L R_seg. R_ptat is built from the ladder's own
rppd unit, so dV follows VT and not the sheet resistance, and the ratio between
adjacent channels depends only on resistor and mirror ratios and on the kappa of
the tail units (*Olobank filterbank architecture*, Bias generator, ladder and
array).

The sections on the circuit, its sizing, the start-up, the follower and
temperature give studies of the schematic of the cell as first sized, held in
``benches/bias_study.spice`` (the ``bias`` subcircuit and one
``ladder_segment``), loaded by seven segments in series as the ladder, at the
corners of ``signoff/array.limits.toml``. They were made with
``benches/bias_study.py`` (Studies, below) and are not sign-off benches. Two of
their results changed the drawn cell: its start-up injector pulls pb to vss and
not into na, and its Miller capacitor is 1.2 pF and not 0.6 pF. Both are
variants of the study, and the steady currents of the two injectors differ by
under 0.002%. The figures of the drawn and extracted cell are under Figures.

Ports
-----

Every port is labelled on a Metal3 track at the left edge of the cell, where the
Metal4 risers run.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - top
     - ladder current I_L out of eight mirror units, into the ladder's top tap
   * - bottom
     - the ladder's bottom tap, held at vref by the follower's sink
   * - vref
     - gate of the replica, the bottom tap's reference
   * - vb
     - gate of the vb diode, the follower bias of every channel
   * - vdd, vss
     - supplies

Layout
------

The blocks are stacked in one column, each in its own guard ring: the PMOS
mirror row on pb, the reference stack, the start-up chain and the follower's
input pair under one vdd, then the cascodes, the core, the start-up's sense and
injector, the vcas diode, the replica, the vb diode, the follower's load and
its sink. R_ptat lies below them as 14 ladder units whose rings abut, every
other unit turned end for end, so that a short Metal2 jumper joins each unit's
b head to the next unit's a head. The Miller capacitor (28.28 by 28.28 um of
cap_cmim, plate on bottom and top on g) closes the column. Each net that
leaves a block runs on its Metal3 track to a Metal4 riser in a channel of 15
risers on the left. The cell is 30,741 um2 (``signoff run
signoff/array.toml`` at commit 2124a64, figure bias.area_um2).

Circuit
-------

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
     - Current at tt
   * - PTAT core
     - M1, sg13_hv_nmos of 4 fingers 10/2 um, diode-connected through its
       cascode; M2, 32 fingers 10/2 um (M = 8), with its source on R_ptat
     - I_core, 159 nA in each
   * - R_ptat
     - 14 rppd units of 0.8 by 77 um in series, the ``ladder_segment`` unit
     - I_core
   * - core cascodes
     - sg13_hv_nmos 10/2 um, 1 finger over M1 and 8 over M2, gates on vcas
     - I_core
   * - vcas
     - a diode-connected 0.5/10 um sg13_hv_nmos fed by one mirror unit
     - I_core / 4
   * - PMOS mirror
     - sg13_hv_pmos units of 2/4 um on pb, 4 units on each side of the core
     - I_core
   * - ladder drive
     - 8 units into ``top``
     - I_L = 2 I_core, 319 nA
   * - ``vb``
     - 4 units into a diode-connected 10/4 um sg13_hv_nmos, the channel's
       follower sink unit
     - I_core, 160 nA
   * - replica
     - 10 units in series into a diode-connected 10/4 um tail unit, whose gate
       is ``vref``
     - I_ref = I_core / 40, 4.03 nA
   * - follower
     - a PMOS pair of 2/2 um (inputs vref and bottom) on a 1-unit tail, an NMOS
       10/4 um mirror load, an 8-finger 10/4 um NMOS sink from ``bottom`` with
       its gate on the pair's output g, and a cap_cmim of 28.28 by 28.28 um
       (1.2 pF) from g to bottom
     - I_core / 4 in the pair, I_L in the sink
   * - start-up
     - three diode-connected 0.3/10 um PMOS in series from vdd to st; a
       2-finger copy of M1 on na from st; an NMOS of 1/1 um with its gate on st
       from pb to vss (the injector)
     - none once the core runs

The cell draws 0.891 uA from vdd at tt (3.3 V), 0.731 uA at slow_cold and
1.167 uA at fast_hot (3.0 V), I_L included.

M1 and M2 run in weak inversion. The mirror forces equal currents, so M2 runs at
an eighth of M1's current density and its source settles VT ln(8) above M1's,
which puts I_core R_ptat = VT ln(8). The cascodes hold the drains of M1 and M2
near the same drain-source voltage. The 8-finger cascode over M2 runs at an
eighth of the density of the single one over M1, and its lower gate-source
voltage lifts M2's drain by about the voltage across R_ptat. At tt M1 sees
133 mV and M2 139 mV (0.194 V at its drain less 55 mV at its source).

Choice of M, R_ptat and the mirror ratios
-----------------------------------------

Eight channels from 20 to 100 kHz need the ratio r = (100 kHz / 20 kHz)^(1/7)
= 1.2585 between neighbours, so ln r = 0.2299. The tail units of channel k
carry I_f,k = I_ref exp(k kappa dV / VT), and adjacent channels differ by
exp(kappa dV / VT).

With R_ptat = 14 R_seg and I_L = 2 I_core (8 mirror units against 4),

    dV = I_L R_seg = 2 VT ln(8) R_seg / (14 R_seg) = VT ln(8) / 7 = 0.2971 VT

which is 7.68 mV at 27 C. The neighbour ratio is then exp(0.2971 kappa), equal
to r at kappa = 0.774. R_seg cancels, so the ratio holds at every resistor
corner.

Kappa of the tail unit
~~~~~~~~~~~~~~~~~~~~~~

Kappa is VT d ln(I) / d Vg of a diode-connected 10/4 um sg13_hv_nmos fed with
I and with 1.01 I, at each corner's temperature. The currents are the eight
channel settings from 3.9 nA upward in steps of r, and 21 nA, which span 20 to
100 kHz (*Gyrator channel*, Results).

.. list-table::
   :header-rows: 1

   * - I_f (nA)
     - tt, 27 C
     - slow_cold, 0 C
     - fast_hot, 85 C
   * - 3.90
     - 0.730
     - 0.733
     - 0.715
   * - 4.91
     - 0.730
     - 0.731
     - 0.715
   * - 6.18
     - 0.729
     - 0.730
     - 0.715
   * - 7.77
     - 0.727
     - 0.728
     - 0.715
   * - 9.78
     - 0.725
     - 0.726
     - 0.714
   * - 12.31
     - 0.723
     - 0.722
     - 0.712
   * - 15.49
     - 0.719
     - 0.718
     - 0.710
   * - 19.50
     - 0.715
     - 0.713
     - 0.707
   * - 21.00
     - 0.713
     - 0.710
     - 0.706
   * - mean chord between neighbours
     - 0.725
     - 0.726
     - 0.713
   * - neighbour ratio, hand dV
     - 1.2404
     - 1.2405
     - 1.2360
   * - ratio error, hand dV
     - -1.44%
     - -1.43%
     - -1.79%

The chord is VT ln(r) over the gate step between two neighbouring settings,
which is the kappa that sets each ratio. The tail units run at kappa 0.71 to
0.73, below the 0.774 that the design implies, so by hand each ratio falls 1.4
to 1.8% short of r.

Ratio in the study
~~~~~~~~~~~~~~~~~~

The op study hangs a 10/4 um tail unit on each of the eight taps with its drain
at 0.3 V, near a channel's tail node, and takes the ratio of neighbouring drain
currents. dV in the study lies 2.6 to 2.9% above the hand value (Currents at
the corners), which makes up part of the low kappa.

.. list-table::
   :header-rows: 1

   * - R_ptat
     - Figure
     - tt
     - slow_cold
     - fast_hot
   * - 14 units (drawn)
     - neighbour ratio, mean
     - 1.2477
     - 1.2478
     - 1.2423
   * - 14 units (drawn)
     - ratio error, mean and worst step
     - -0.85%, -1.09%
     - -0.85%, -1.10%
     - -1.29%, -1.47%
   * - 13 units
     - neighbour ratio, mean
     - 1.2688
     - 1.2688
     - 1.2629
   * - 13 units
     - ratio error, mean and worst step
     - +0.82%, +1.03%
     - +0.82%, +1.04%
     - +0.35%, +0.50%

These are ratios of tail current. The channel's centre frequency does not
follow I_f to the first power. The I_set that gives 20 and 100 kHz on the
extracted channel (*Gyrator channel*, Results) differ by 5.46 (tt), 5.54
(slow_cold) and 5.41 (fast_hot), so fc goes as I_f to the power 0.948, 0.940 and
0.954. Applied to the mean ratios above, this estimate puts each frequency
ratio 2.0% (tt), 2.2% (slow_cold) and 2.3% (fast_hot) below r with 14 units, and
0.4%, 0.6% and 0.7% below r with 13 units. Over seven steps the 14-unit design
would span a factor of about 4.3 in place of 5, with the top channel near
90 kHz at tt. Both choices hold the 8% of the fc_ratio row. The estimate is no
substitute for the ratio bench on the extracted array, which decides between
them.

Currents at the corners
~~~~~~~~~~~~~~~~~~~~~~~

The hand values take R_seg from the kit's model of the corner at its
temperature (sheet resistance times 94.83 effective squares, plus two heads,
with the temperature coefficients given under Temperature), VT at the corner's
temperature, I_core = VT ln(8) / (14 R_seg), I_L = 2 I_core and I_ref =
I_core / 40. An .op of one ``ladder_segment`` at each corner gives the same R_seg
to 0.1 ohm.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - slow_cold
     - fast_hot
   * - R_seg (kohm)
     - 24.743
     - 27.094
     - 22.521
   * - voltage across R_ptat, hand and study (mV)
     - 53.78, 54.95
     - 48.95, 49.96
     - 64.18, 65.52
   * - I_core, hand and study (nA)
     - 155.3, 158.6
     - 129.0, 131.7
     - 203.5, 207.8
   * - I_L, hand and study (nA)
     - 310.5, 319.4
     - 258.1, 264.7
     - 407.1, 418.1
   * - I_ref, hand and study (nA)
     - 3.882, 4.025
     - 3.226, 3.336
     - 5.089, 5.277
   * - dV, hand and study (mV)
     - 7.68, 7.90
     - 6.99, 7.17
     - 9.17, 9.42
   * - current into the vb diode (nA)
     - 159.7
     - 132.3
     - 209.0
   * - vref, vb (V)
     - 0.402, 0.539
     - 0.480, 0.605
     - 0.272, 0.439
   * - bottom tap against vref (mV)
     - 0.043
     - 0.037
     - 0.056

The core current lies 2.1 to 2.2% above the hand value at every corner. The
mirror adds 0.5 to 0.7% to M1's current, because p1 sees about 2.8 V from source
to drain and p2 only its diode voltage, and that accounts for 0.3 points of the
voltage across R_ptat. I_L is 2.010 to 2.014 I_core and I_ref is 1.013 to 1.016
I_core / 40, so I_ref lies 3.4 to 3.7% above its hand value. The 10 units in
series cost the replica branch the most, with vref near 0.4 V against 2.6 V on
the mirror's diode. Every dV lies within 2.9% of the hand value, inside the 5%
that ``test_segment_step_against_the_ptat_hand_value`` allows on the drawn
schematic.

Why the core has cascodes
~~~~~~~~~~~~~~~~~~~~~~~~~

Without the cascodes M1 is a plain diode (drain on na, 0.36 to 0.55 V) and M2's
drain sits on pb (2.24 to 2.62 V). DIBL then gives M2 more current than its
width alone, and the voltage across R_ptat rises above VT ln(8).

.. list-table::
   :header-rows: 1

   * - Figure
     - Core
     - tt
     - slow_cold
     - fast_hot
   * - voltage across R_ptat against hand
     - with cascodes
     - +2.2%
     - +2.1%
     - +2.1%
   * - voltage across R_ptat against hand
     - without
     - +8.3%
     - +7.3%
     - +7.0%
   * - dV against hand
     - with cascodes
     - +2.9%
     - +2.6%
     - +2.7%
   * - dV against hand
     - without
     - +9.1%
     - +7.8%
     - +7.7%
   * - dV from 3.0 to 3.6 V
     - with cascodes
     - +0.75%
     - +0.66%
     - +0.91%
   * - dV from 3.0 to 3.6 V
     - without
     - +2.7%
     - +2.7%
     - +2.7%

Without cascodes the tail-current ratio comes out at -0.51 to +0.64% of r,
closer than the drawn design, because the DIBL excess happens to offset the low
kappa. That excess depends on the supply and on the device corner, so the
cascodes stay and the low kappa is met by R_ptat instead (Ratio in the study).

Start-up
--------

While the core is off, na is low and the three PMOS diodes pull st up towards
vdd. The injector then pulls pb towards vss, which turns on every mirror unit
at once, the core's side, the vcas unit and the ladder drive, and the loop
regenerates. Once the core runs, the 2-finger copy of M1 on na pulls st down to
0.3 mV (slow_cold) to 4.3 mV (fast_hot), so the injector's gate sits within a
few millivolts of its source and it leaks under 0.002% of the core current.
The first sizing took the injector from pb into na, as in the study netlist.
Its figures below show why it was moved.

Each case below starts from vdd ramped from 0 to the corner's supply in 10 us.
The start time is the time after which I_L stays above half its steady value,
and the settling time the time after which I_L and I_ref both stay within 1% of
the steady .op. The transients run with Gear integration (Method notes).

.. list-table::
   :header-rows: 1

   * - Cell
     - Figure
     - tt
     - slow_cold
     - fast_hot
   * - drawn, injector to vss
     - start, settled (us)
     - 5.3, 12.4
     - 6.5, 12.7
     - 4.9, 12.3
   * - drawn, injector to vss
     - worse error at 100 us
     - 0.0006%
     - 0.0007%
     - 0.0003%
   * - injector into na
     - start, settled (us)
     - 14.7, 19.0
     - 52.8, 57.5
     - 10.3, 14.1
   * - without injector
     - worse error at 100 us
     - 99.996%
     - 99.9999%
     - 99.46%
   * - without injector
     - start in a run of 100 ms
     - 12.4 ms
     - none, I_L 0.4 pA at 100 ms
     - 0.16 ms

The drawn cell settles by 12.7 us at every corner, and the injector into na
took up to 57.5 us at slow_cold. Without the injector the currents stay at the leakage level
far beyond 100 us at every corner. Leakage alone starts the core after 12.4 ms
at tt and 0.16 ms at fast_hot, and not within 100 ms at slow_cold.

Zero-current state
~~~~~~~~~~~~~~~~~~

An .op with .nodeset at the zero-current state (na at 0 V, pb at vdd, and the
source of M2, vref, vb, top and bottom at 0 V) converges to the running state at
every corner, with and without the injector. ngspice leaves the nodeset through
gmin stepping. A nodeset of every node at the state reached after 150 us
without the injector at tt ends the same way, and with gmin and source stepping
switched off the .op fails. ngspice therefore does not hold the zero-current
state as a DC solution of this netlist, and a zero-state .op passes whether or
not the injector is there, so it cannot show that the start-up works. The
transients above are the evidence that the state persists without the
injector, for more than 100 ms at slow_cold.

A transient that starts from the same state with vdd already up (``.ic`` and
``uic``, every other node at 0 V) is a case the .op cannot give.

.. list-table::
   :header-rows: 1

   * - Cell
     - Figure
     - tt
     - slow_cold
     - fast_hot
   * - drawn, injector to vss
     - start, settled (us)
     - 0.02, 3.8
     - 0.03, 4.1
     - 0.02, 3.9
   * - injector into na
     - start, settled (us)
     - 20.0, 24.8
     - 722, not within 150
     - 4.0, 8.7

With the injector into na the cell waited 0.72 ms at slow_cold. The injector
lifts na, the copy of M1 on na then pulls st down and shuts the injector off,
while vcas, fed only by a mirror unit on pb, is still near 0.27 V. The cascodes
hold the core off until leakage through that unit raises vcas. The drawn
injector pulls pb down directly, which starts the whole mirror and vcas
together, within 0.04 us of the held state at every corner.

Bottom-tap follower
-------------------

The PMOS pair compares vref with the bottom tap, and its output g drives the
sink, which takes I_L out of the ladder. The pair's inputs sit at 0.27 to 0.48 V,
where an NMOS pair would be cut off (*Design review*, finding 4). The bottom tap
lies 0.037 to 0.056 mV above vref at the three corners, against the 1 mV of
tap_follow.

The loop has a pole at g and one at bottom, and the cap from g to bottom splits
them. To test it without an ideal element in the cell, a testbench current of
10 nA is injected into ``bottom`` for 30 us and then removed. A first run with
10 nA for 1 us showed that the loop had not settled when the pulse ended, so the
step is held 30 us and each edge is measured in its own 30 us window. 4 pF on
``bottom`` stands in for channel 0's tail bank. Overshoot is the excursion past
the final value against the first peak, and the settling time is the time to
stay within 2% of that peak. The table gives the worse of the two edges.

.. list-table::
   :header-rows: 1

   * - Cap, load
     - slow_cold: overshoot, settled
     - tt: overshoot, settled
     - fast_hot: overshoot, settled
   * - none, ladder
     - 92%, 14.2 us
     - 92%, 12.7 us
     - 91%, 11.2 us
   * - none, 4 pF
     - oscillates
     - oscillates
     - oscillates
   * - 0.6 pF, ladder
     - 0%, 5.4 us
     - 0%, 4.4 us
     - 0%, 3.5 us
   * - 0.6 pF, 4 pF
     - 12%, 8.7 us
     - 15%, 10.0 us
     - 19%, 9.5 us
   * - 1.2 pF (drawn), ladder
     - 0%, 11.2 us
     - 0%, 9.2 us
     - 0%, 7.5 us
   * - 1.2 pF (drawn), 4 pF
     - 0.1%, 9.2 us
     - 0.8%, 7.2 us
     - 2.2%, 8.1 us
   * - 2.4 pF, ladder
     - 0.4%, 20.5 us
     - 0.2%, 17.9 us
     - 0.1%, 15.1 us
   * - 2.4 pF, 4 pF
     - 0.4%, 20.3 us
     - 0.1%, 17.4 us
     - 0%, 14.3 us
   * - 4.8 pF, ladder
     - 2.7%, not within 30 us
     - 1.9%, not within 30 us
     - 1.2%, 23.3 us
   * - 4.8 pF, 4 pF
     - 3.1%, not within 30 us
     - 2.0%, not within 30 us
     - 1.2%, 23.5 us

The first excursion is 1.1 to 1.9 mV with a cap, and 8.6 to 10 mV with none.
After each step the tap settles 1.9 to 2.0 uV from its earlier value, about
200 ohm at bottom. Without the cap the ladder alone rings, and with 4 pF the
oscillation grows to tens of mV. 0.6 pF is stable but rings once with the 4 pF
load, with 12 to 19% overshoot. With 1.2 pF the overshoot stays at or below
2.2% with either load at every corner, and the loop settles within 11.2 us.
Larger caps slow the loop without further gain, and at 4.8 pF a slow tail
outlasts the 30 us window. The drawn cell therefore has 1.2 pF, a 28.28 by
28.28 um cap_cmim.

Temperature
-----------

The rppd model in the kit's ``resistors_mod.lib`` gives the body tc1 = 170e-6/K
and tc2 = 0.4e-6/K2 and the heads tc1rc = -950e-6/K, about 27 C. A segment
therefore rises 1.5% from 0 to 85 C. dV follows VT alone, and I_ref follows
VT / R_seg. Figures at tt, 3.3 V:

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - R_seg (ohm)
     - I_ref, study and hand (nA)
     - dV, study and hand (mV)
   * - 0
     - 24,639
     - 3.680, 3.547
     - 7.199, 6.992
   * - 10
     - 24,676
     - 3.809, 3.672
     - 7.460, 7.248
   * - 20
     - 24,714
     - 3.936, 3.796
     - 7.721, 7.504
   * - 27
     - 24,743
     - 4.025, 3.882
     - 7.904, 7.684
   * - 40
     - 24,798
     - 4.190, 4.041
     - 8.244, 8.016
   * - 55
     - 24,865
     - 4.379, 4.223
     - 8.637, 8.400
   * - 70
     - 24,938
     - 4.566, 4.403
     - 9.031, 8.784
   * - 85
     - 25,014
     - 4.752, 4.582
     - 9.425, 9.168

From 0 to 85 C, I_ref rises by a factor of 1.2912 against 1.2915 by hand
(358.15 K / 273.15 K times R_seg at 0 C over R_seg at 85 C), and dV by 1.3093
against 1.3112, within 0.2% in both. That is inside the 5% that
``test_reference_current_against_the_ptat_ratio`` allows the ratio of I_ref on
the drawn schematic. The offsets of 3.6 to 3.8% in I_ref and 2.7 to 3.0% in dV
above the hand values stay nearly constant over the range. vref falls from
0.440 to 0.313 V, and the tap error stays between 0.039 and 0.054 mV.

Figures
-------

``signoff run signoff/array.toml`` at commit 2124a64 ran the bias and startup
benches on the extracted cell (wire resistance and capacitance) with seven
extracted ladder_segment cells as the ladder. It ended SIGNOFF OPEN, with only
the rows that wait for the array open, and the fault removed_startup_injector
was caught on spec:bias_startup.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - slow_cold
     - fast_hot
   * - I_ref (nA)
     - 4.023
     - 3.334
     - 5.273
   * - I_L (nA)
     - 319.1
     - 264.4
     - 417.7
   * - core current, degenerated side (nA)
     - 158.5
     - 131.6
     - 207.6
   * - dV of each segment (mV)
     - 7.903
     - 7.171
     - 9.417
   * - bottom tap and vref (V)
     - 0.4019
     - 0.4804
     - 0.2723
   * - vb (V)
     - 0.539
     - 0.605
     - 0.439
   * - tap_error_mv (row tap_follow, at most 1)
     - 0.042
     - 0.036
     - 0.055
   * - current_error_pct (row bias_startup, at most 1)
     - 0.00046
     - 0.00072
     - 0.00018
   * - supply current of the cell with the ladder (uA)
     - 0.891
     - 0.731
     - 1.166

Both rows hold with more than 94% of their limit to spare. The worst start-up
case is the reference current 100 us after the ramp, and the .op from the zero
state lands on the steady values to within 2e-6 %. dV / VT is 0.3055 at tt,
0.3046 at slow_cold and 0.3051 at fast_hot, so the step follows VT to within
0.3% across the corners, and lies 2.9% above the hand value VT ln(8)/7.

The .op from the zero-current state is a weak guard of the start-up. With the
injector taken out of the schematic, the same .op still reaches the running
state, and only the supply ramp stays at zero current
(``test_the_ramp_finds_a_missing_injector`` and the listed miss
``test_the_zero_state_op_finds_a_missing_injector``). The planted fault is
therefore caught by the ramp.

Crossings of the corners
------------------------

The bias and startup benches were run at commit bbe9416 on the extracted cell
at the five crossings of *Channel at the crossings of the corners*, with Gear
on the start-up ramp and KLU in every deck (Method notes). The views are those
that ``make views`` writes at that commit.

.. code-block:: sh

   make views
   taskset -c 6,7 signoff sim -j 2 signoff/crossings.toml bias
   taskset -c 6,7 signoff sim -j 2 signoff/crossings.toml startup

Both commands exited 0 in 23 s and 42 s, and no deck printed a warning.

.. list-table::
   :header-rows: 1

   * - Crossing
     - I_ref (nA)
     - I_L (nA)
     - dV (mV)
     - tap_error_mv
     - current_error_pct
   * - sf, 3.3 V, 27 C
     - 4.026
     - 319.3
     - 7.907
     - 0.042
     - 0.00048
   * - fs, 3.3 V, 27 C
     - 4.021
     - 318.9
     - 7.898
     - 0.042
     - 0.00045
   * - tt, 3.6 V, 27 C
     - 4.042
     - 320.8
     - 7.943
     - 0.043
     - 0.00051
   * - ss with bcs, 3.0 V, 0 C
     - 4.085
     - 324.0
     - 7.194
     - 0.038
     - 0.00046
   * - ff with wcs, 3.0 V, 85 C
     - 4.307
     - 341.2
     - 9.394
     - 0.053
     - 0.00026

Every crossing holds the locked limits of tap_follow (1 mV) and bias_startup
(1%). The largest tap error is 0.053 mV (ff with wcs), and the largest start-up
error is 0.00051% (tt at 3.6 V), taken from the reference current 100 us after
the ramp. With the passives against the transistors I_L moves by under 7% from
tt, because R_ptat and the ladder are drawn from the same rppd unit, while dV
follows the temperature. The same two benches at the parent commit c950f4e,
with the default solver, give every figure of the table to the digits shown
except current_error_pct, which lies within 0.00003 percentage points.

Studies
-------

``benches/bias_study.py OUT STUDY CORNER ...`` writes ngspice decks with the
kit's corner libraries and temperature from ``signoff/array.limits.toml`` under
``OUT/STUDY/CORNER``, runs one ngspice thread per deck and prints ``name =
value`` for each figure. ``PDK_ROOT`` must name the kits. Variants of the cell
are built from the study netlist by edits of named devices, and each edit must
hit exactly one device and node, or the study stops
(``tests/python/test_bias_study.py``). Every figure above comes from commit
97e8310, with every command pinned to two cores (``taskset -c 5,6``).

.. list-table::
   :header-rows: 1

   * - Command
     - Contents
     - Time
   * - ``python3 benches/bias_study.py build/bias_study kappa tt slow_cold fast_hot``
     - kappa of the tail unit, chords and the hand ratio
     - 1.1 s
   * - ``python3 benches/bias_study.py build/bias_study op tt slow_cold fast_hot``
     - currents, voltages and tap ratios of the drawn cell, without cascodes
       and with 13 units of R_ptat
     - 4.5 s
   * - ``python3 benches/bias_study.py build/bias_study supply tt slow_cold fast_hot``
     - the same at 3.0, 3.3 and 3.6 V, with and without cascodes
     - 6.3 s
   * - ``python3 benches/bias_study.py build/bias_study startup tt slow_cold fast_hot``
     - steady .op, zero-state .op, ramp, held state and the 100 ms runs,
       for the drawn cell, without injector and with the injector to vss
     - 223 s
   * - ``python3 benches/bias_study.py build/bias_study step slow_cold fast_hot tt``
     - the current step into bottom for five caps and two loads
     - 365 s
   * - ``python3 benches/bias_study.py build/bias_study temp tt``
     - .op from 0 to 85 C
     - 3.4 s

Method notes
~~~~~~~~~~~~

Every transient runs with ``.option method=gear``. With the default
trapezoidal method, i(vil) in series with the top tap rang from sample to
sample by 8 nA at slow_cold after a 100 ns ramp, 3% of I_L at 100 us, while the
tap voltages had settled. The top tap is fed by a current source and loaded
only by the rppd, so little damps the trapezoidal rule there. The same step run
of the follower gives identical figures with either method. A start-up bench
that reads I_L at 100 us needs the same option, or a current taken from a
device.

Every deck of the bias, startup and temperature benches sets ``.option klu``,
which the kit's .spiceinit leaves commented out. At commit bbe9416 the three
benches gave every figure of the default solver at commit c950f4e at tt,
slow_cold and fast_hot to the six digits that they print. The tap error and the
start-up deviations lie near zero, so they were compared against their limits
(1 mV and 1%), and they agree to within 0.0003% of them. The .op values of
every deck agree to within 0.00003%. The default solver printed one warning of the r3_cmc
model, V(i1,c) greater than vmax on the first ladder segment, during the gmin
stepping of the 0 C .op of the temperature bench at fast_hot, and KLU printed
none. KLU ran each bench command 1.6 to 3.8 times faster. The times below span
the three corners, and for the default solver two runs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Default solver (s)
     - KLU (s)
   * - bias
     - 5.6 to 8.1
     - 2.8 to 3.3
   * - startup
     - 18.1 to 27.5
     - 7.3 to 11.3
   * - temperature
     - 12.1 to 17.2
     - 6.0 to 7.1

Not covered
-----------

The studies do not cover the drawn and extracted cell, which Figures and
Crossings of the corners give. The cell's mismatch and the ratio bench on an
array are not run. The kappa of the tail units was
measured on a diode-connected device, whose drain follows its gate, while a
channel's tail units have their drains on the tail node. The op study's probe
units, with their drains at 0.3 V, include that difference.
