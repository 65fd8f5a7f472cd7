Gyrator channel on the schematic
================================

The channel is the gm-C resonator of the architecture: four source-degenerated
transconductors and two cap_cmim capacitors of 2 pF form a parallel RLC tank at
the output node. Its description is ``olobank::channel``, and both netlists are
written from it by ``make views`` (``build/spice/channel.spice`` and
``build/lvs/channel.spice``). No layout exists yet, so ``signoff/channel.toml``
lists the cell with ``layout = ""`` and every specification row is held on the
schematic netlist.

Description
-----------

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - ``vin``
     - input, biased at vcm
   * - ``out``
     - the tank node v1 (the output follower follows with the layout)
   * - ``vcm``
     - common-mode reference, 2.0 V in every bench
   * - ``vf``
     - frequency bias, the gate of every tail unit
   * - ``vdd``, ``vss``
     - supplies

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
     - out
     - 1
   * - gm2
     - vcm
     - v2
     - out
     - 10
   * - gm3
     - out
     - vcm
     - v2
     - 10
   * - gm4
     - vcm
     - out
     - out
     - 1

Each transconductor is the ``pair`` and ``mirror`` blocks of the signed-off
``ota`` (8/2 um inputs and diodes, 3/3 um PMOS mirror, dummies at both ends)
without its tail unit. The tails come from one bank of 4/4 um units on vf in two
rows. The gm2 and gm3 units alternate along each row and swap places between the
rows, gm1 and gm4 take the slots next to them, and every row ends in dummies at
both sides. C1 (out to vss) and C2 (v2 to vss) are 16 square cap_cmim units each,
9.075 um on a side, which the kit's model gives as 124.99 fF each and 1999.8 fF
in all at the typical corner (1.5 fF/um2 and 40 aF/um of perimeter).

Testbench
---------

Every bench is a Python command in ``benches/channel.py`` that ``signoff`` runs
once for each corner. It writes ngspice decks with the corner header and the
cells that ``signoff`` supplies, runs one ngspice thread per deck, and reads the
results with ``benches/measure.py``. vf comes from the signed-off ``replica``
cell fed with a current I_set from vdd, vcm is a 2.0 V source, and vin carries
the ac or sine drive about 2.0 V. The idd bench runs at 3.3 V at every corner,
the others at the corner's supply.

.. list-table::
   :header-rows: 1

   * - Bench
     - Method
     - Figures
   * - tune
     - .ac over 1 Hz to 1 GHz at 87 values of I_set from 0.05 nA to 1 uA (20 per
       decade), then a second .ac of 201 points around each peak. The figures are
       the ends of the contiguous run with Q inside 7.5 to 12.5 that holds the
       50 kHz setting. The bench fails when that setting lies outside the window
       or the run reaches an end of the sweep.
     - fc_low_hz, fc_high_hz
   * - ac
     - secant search on log I_set for 20, 50 and 100 kHz to 0.2%, then the
       refined .ac at each setting. wc_error_pct compares the .ac peak at 50 kHz
       with the damped wc that ``olobank wc`` computes from gm_in, gms_in and
       gm_d of the input devices and diodes of gm2, gm3 and gm4 at the operating
       point and the capacitance of the cap_cmim units on out and v2.
     - q_min, q_max, q_50k, wc_error_pct
   * - idd
     - .op at the 100 kHz setting; the channel's vdd current plus I_set, which
       stands in for the channel's share of the bias
     - idd_ua
   * - dr
     - .noise at the 50 kHz setting, integrated over the -3 dB band and divided
       by the peak gain; amplitude search from 10 mV to 0.5 V for 1% THD of
       ``out``, each point a transient of 20 settling and 10 measured periods
       at 400 steps per period
     - dr_db, thd_1m4_pct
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
first grid. Where the first grid places the edges well, about 130 of the points
fall inside the band at any Q.

Results
-------

All figures below come from ``signoff run signoff/channel.toml`` at commit
6221a4c. That run ended SIGNOFF OPEN, with every failing item on the pending
list.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - ac.q_min
     - at least 7.5
     - 10.23
     - 9.94
     - 10.41
   * - ac.q_max
     - at most 12.5
     - 10.33
     - 10.10
     - 10.66
   * - ac.wc_error_pct
     - at most 10
     - 1.58
     - 1.52
     - 1.80
   * - idd.idd_ua (3.3 V)
     - at most 4.0
     - 0.462
     - 0.475
     - 0.487
   * - dr.dr_db
     - at least 34
     - 48.97
     - 50.53
     - 48.61
   * - dr.thd_1m4_pct (stretch)
     - at most 0.1
     - 0.0192
     - 0.0180
     - 0.0162
   * - law.q_exponent (stretch)
     - none
     - 1.004
     - 0.993
     - 1.011
   * - tune.fc_low_hz, tune.fc_high_hz
     - at most 20,000 and at least 100,000
     - bench fails
     - bench fails
     - bench fails

The I_set of each setting and the parts of the dynamic range, from the same run:

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - slow_cold
     - fast_hot
   * - I_set at 20, 50 and 100 kHz (nA)
     - 3.69, 9.53, 20.07
     - 3.76, 9.77, 20.80
     - 3.91, 10.06, 21.03
   * - peak gain at 20, 50 and 100 kHz
     - 1.04, 1.08, 1.13
     - 1.03, 1.06, 1.10
     - 1.06, 1.10, 1.15
   * - input for 1% THD at 50 kHz (mV peak)
     - 112.4
     - 123.4
     - 123.1
   * - input-referred noise in the -3 dB band (uV rms)
     - 283.1
     - 259.7
     - 322.9

Q stays within 9.9 to 10.7 over the three settings and corners, so the
excess-phase terms of gm2 and gm3 are held by the 3/3 um mirror. The peak gain
rises with frequency from 1.03 to 1.15, which follows Q, since the gain at the
peak is gm1 over the net damping. The sizing module's wc lies 1.5 to 1.8% above
the .ac peak. It takes the capacitance of the cap_cmim units only. An offset of
1.6% in wc equals about 32 fF more on each node, which is of the order of the
gate and junction capacitance of the devices on out and v2. That capacitance is
inferred here, not measured.

Tuning range
~~~~~~~~~~~~

The tune bench fails at every corner because the in-window run reaches the
0.05 nA end of the sweep. Q at the lowest point is 10.13 at 280 Hz (tt), 9.99 at
276 Hz (slow_cold) and 10.26 at 268 Hz (fast_hot). The window's low end therefore
lies below 0.05 nA and is never seen, so the bench gives neither figure, as its
rule requires. The high end is seen. The last in-window points are 741 kHz at
251 nA (tt), 503 kHz at 158 nA (slow_cold) and 1.03 MHz at 398 nA (fast_hot),
where the tails leave weak inversion and Q falls through 7.5. Both tune rows stay
on the pending list with these figures. Each run writes its whole sweep to
``tune_sweep.txt`` in the bench's folder.

Second looks
------------

``tests/python/test_channel_hand.py`` runs the benches at tt on the schematic
netlists of ``make views`` and compares two figures with hand values.

.. list-table::
   :header-rows: 1

   * - Figure
     - Simulated
     - By hand
     - Held to
   * - channel supply current at 100 kHz
     - 0.4418 uA
     - 0.4418 uA from the sum of the 22 tail units' drain currents, and
       0.4414 uA as 22 times I_set
     - 1% and 5%
   * - output noise in the -3 dB band at 50 kHz
     - 305.9 uV rms
     - 307.4 uV rms
     - 20% in power

The hand noise takes shot noise 2qI in every branch of the four
transconductors. In each half of a pair, the noise of the input device and of
its diode divides at the source node in the ratio of gm_d to gms_in, and the two
PMOS mirror devices add 2qI each. The sum, through the tank integral
1/(4 gm4 C) with gm4 from its own devices, gives 91 kT/C in all, of which half
falls in the -3 dB band. The architecture's budget of about 140 kT/C assumed
kappa_eff of 0.29, while the drawn transconductor reaches gm/Ib near 6.7 at
100 nA, which is kappa_eff near 0.35. The figures come from
``python3 -m pytest -q -s tests/python/test_channel_hand.py`` at commit 6221a4c.
The third second look, wc against the .ac peak, is the row wc_agreement itself.

Studies
-------

``make studies`` runs the ac bench outside sign-off on two variants of the
schematic at the three corners. The figures below are from commit 6221a4c.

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
corner. The mirror stays at 3/3 um. With gm4's tail at half width the damping
falls to a little under half and Q rises to 23 to 27, which the refined grid
measures at every setting, so the planted fault of the layout issue is caught
by q_high on the schematic.

Not run here
------------

The channel has no layout, so nothing is extracted and no bench runs at the
permitted load. The output follower, the mc bench for q_sigma and the crossings
(sf, fs, 3.6 V, passives against transistors) follow with the layout.
