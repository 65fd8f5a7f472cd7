Design review
=============

The design review of the Olobank filterbank plan raised twelve findings, and
four later reviews raised further cases. The tables below give each finding
with its failing case, the change made to the plan and the place where this
project answers it. That place is a sign-off run or test where the part exists,
and otherwise the row of ``signoff/pending`` that keeps it open until the part
is built. The failing cases give the reviewers' own figures for the sizes that
the plan had at the time, as the review states them, and carry no commit of
this project.

The channel is drawn whole from the signed-off primitives, with the output
follower of the second review. Its drc, lvs and pex pass in ``signoff run
signoff/channel.toml``, and every bench runs on its extracted netlist (the
channel report). Every figure of a run below names its commit. Those at commit
df0e488 come from ``signoff run signoff/channel.toml`` there, which ended
SIGNOFF PASS, and describe the channel with 10/4 um tail units and a 4/2 um load
mirror. A figure at an earlier commit belongs to the earlier design named with
it. Such a figure closes nothing for the present channel, and a block's
crossings of the corners are run again whenever the block's sizes or floorplan
change (finding 19).

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 8 26 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Excess phase of gm2 and gm3 raises Q
     - The PMOS mirror pole delays both gyrator transconductors, and the delay
       takes away part of the net damping. With the first-cut sizes (8/4 um
       mirror, 4/4 um inputs) the channel reaches a Q near 13 at 25 kHz.
     - critical
     - Inputs and diodes of 8/2 um and a 3/3 um mirror. Both excess-phase
       terms are carried in the Q budget and in the sizing module.
     - The sizes are drawn in the signed-off ``ota`` cell and used by the
       channel's description. The sizing module carries both excess-phase
       terms (unit tests ``excess_phase_on_q``, ``mirror_lag_at_one_point`` and
       ``degeneration_lead_at_one_point``). The mirror is now 4/2 um, chosen with
       the tail units against mismatch (finding 16). On the extracted channel
       at commit df0e488 the ac bench gives Q from 9.57 to 10.38 at 20, 50 and
       100 kHz at the three corners, so rows q_low and q_high are met, and
       9.74 to 10.29 at the crossings of the corners at commit ab42d0b. With an
       8/4 um mirror ``make studies`` gives 13.2 to 18.7 on the schematic at
       commit e20b0a1 (the channel report). On the schematic of commit
       6221a4c, with 4/4 um tail units and the 3/3 um mirror, Q was 9.94 to
       10.66.
   * - 2
     - A faulted channel breaks the Q measurement
     - With gm4 at half width the damping almost vanishes. Q rises towards 85
       and the passband shrinks to about 1 kHz, which a coarse grid can miss,
       and the bench then stops with an error instead of failing the row.
     - major
     - Each -3 dB edge is interpolated on a grid refined around the peak. A
       bench that cannot find both edges fails.
     - ``resonance`` and ``next_grid`` in ``benches/measure.py``. Their pytest
       cases recover fc and Q of a synthetic response with Q of 2, 10 and 100
       within 1% and fail on an edge beyond the grid
       (``test_refined_grid_recovers_centre_and_q``,
       ``test_edges_beyond_the_grid_fail``,
       ``test_next_grid_keeps_a_peak_narrower_than_the_first_step``). With
       gm4's tail unit at half width the ac bench measured Q of 22.6 to 26.9
       on the schematic of commit 6221a4c, with 4/4 um tail units. The planted
       fault ``gm4_half_mirror`` (``tests/cases/faults/gm4_half_mirror.patch``)
       draws that unit at half width in both views, and ``spec:q_high``
       catches it with Q of 21.5 to 23.4 on the extracted channel at commit
       df0e488.
   * - 3
     - Pending list not locked
     - A lock that holds only the limits allows no pending row, and the first
       landing with benches still missing ends in SIGNOFF FAIL.
     - critical
     - The lock carries a pending list with every row, cell, view and fault
       not yet built, and ``misses:*`` for listed test misses.
     - ``signoff/pending`` copied from the lock, the ``lock`` check of every
       ``signoff run``, and CI printing ``signoff/pending``.
   * - 4
     - NMOS-input follower has no headroom
     - The bottom ladder tap sits at the replica's gate voltage at a few nA,
       well below what an NMOS input stage needs at slow_cold. The follower
       turns off and the channels are left running on leakage.
     - major
     - Follower with a PMOS input pair and an NMOS sink output sized for I_L.
     - Row tap_follow on the extracted ``bias`` cell, run by the bias bench
       of ``signoff run signoff/array.toml`` at commit 2124a64: the bottom tap
       lies 0.042, 0.036 and 0.055 mV from the replica's gate at tt, slow_cold
       and fast_hot, at 0.40, 0.48 and 0.27 V. The reader takes the magnitude
       (``test_tap_error_is_a_magnitude``). The small-step response of the
       follower is a study in the bias report.
   * - 5
     - Tune limits taken from an island
     - An isolated point far above 100 kHz where Q comes back into the window,
       or a point with the tail in triode, could be read as fc_high.
     - major
     - fc_low and fc_high are the ends of the contiguous in-window run that
       contains the 50 kHz setting. The bench fails when that setting lies
       outside the window. A run that reaches an end of the I_set sweep is
       handled as in case 15.
     - ``in_window_run`` in ``benches/measure.py``, used by the tune bench,
       with pytest cases for an island above and below an out-of-window
       stretch and for the 50 kHz setting outside the window
       (``test_island_above_an_out_of_window_stretch_is_not_counted``,
       ``test_island_below_an_out_of_window_stretch_is_not_counted``,
       ``test_target_setting_outside_the_window_fails``). The tune bench on
       synthetic sweeps skips an island and fails on the setting outside the
       window (``test_tune_ignores_an_island_above_the_window``,
       ``test_tune_fails_when_the_target_setting_is_outside_the_window``).
   * - 6
     - PTAT core can rest at zero current
     - Without a start-up circuit the zero-current state is a valid DC solution
       in simulation and can persist for a long time on cold silicon. Both
       I_ref and I_L would then be absent.
     - major
     - Start-up branch built from the primitives and turned off by the running
       current.
     - Row bias_startup on the extracted ``bias`` cell (the startup bench of
       ``signoff run signoff/array.toml`` at commit 2124a64, at most 0.0008%
       at the three corners), and the planted fault
       ``removed_startup_injector``, which the same run catches on
       spec:bias_startup. The readers are tested at 99.5 and 100.5 us
       (``test_startup_settling_just_past_and_just_inside_100_us``). The .op
       from the zero state reaches the running state even without the
       injector, so only the supply ramp catches a missing start-up.
   * - 7
     - Hand wc uses a single kappa
     - Kappa grows with gate voltage, and the tail units, inputs and diodes
       sit at different values of it. One common kappa puts the hand gm off by 9 to 14%
       before any corner is applied.
     - major
     - gm of each transconductor from the paper's weak-inversion form with
       its own input device's and diode's kappa, gm = kappa_in kappa_d Ib /
       (2 (1 + kappa_d) VT), each kappa and Ib read from the operating point,
       with C1 and C2 from the corner's netlist.
     - Sizing unit test ``gm_with_separate_kappas`` (kappa_in and kappa_d
       unequal, in both orders) and ``sizing_gm_against_ac``, which holds gm
       from the devices' own kappa within 10% of an .ac of the ota at 10, 100
       and 200 nA (tt). In the channel, the ac bench passes gm and gms of each
       input device and diode of gm2, gm3 and gm4 and their tail currents from
       an .op of the schematic netlist, and C1 and C2 as the cap_cmim units
       plus the extracted capacitance on v1 and v2, to ``olobank wc``
       (``wc_from_the_weak_inversion_gm_of_each_half``). The row wc_agreement,
       the worst of the 20, 50 and 100 kHz settings, reads 3.33 to 3.73% on
       the extracted channel at the three corners at commit ca0e852 and 3.29
       to 3.63% at the crossings of the corners.
   * - 8
     - vin and vcm not joined across an array
     - Only vdd, vss and the ladder cross the channel edges. An array then has
       one vin and one vcm net per channel, and LVS fails or the gates float.
     - major
     - vin and vcm straps run edge to edge at fixed heights, and the plan gives
       a port table for the array.
     - ``signoff lvs`` of ``array4``, ``array8`` and ``array10`` in
       ``signoff run signoff/array.toml``, with no joined key, passes at commit
       2bb9bba. Each channel's vin and vcm straps abut those of its
       neighbours, and the tiler's own check holds each strap as one line from
       edge to edge (*Filterbank array*, Joins). The ratio bench on the
       extracted ``array8`` of commit 2763b15 finds every output's peak gain
       between 0.810 and 0.882 at the three corners, the gain of its follower
       (*Filterbank array*, Adjacent ratio).
   * - 9
     - Shorted ladder tap cannot be detected
     - A short written into the description alone leaves every drawn segment in
       place. The extracted netlist holds no short and fc_ratio still passes.
     - major
     - The fault is a Metal2 jumper over one segment, drawn by the same tiler
       code that writes the join into the description.
     - ``shorted_ladder_tap`` in ``signoff/array.toml``, a patch that draws a
       Metal2 jumper over the segment under channel 3 and writes tap 3 on the
       net of tap 4. The faulted ``array4`` and ``array8`` are clean in drc and
       lvs on the views of commit 2763b15, and one .ac of the faulted extracted
       ``array8`` of the earlier one-unit ladder put channels 3 and 4 at 39.700
       and 39.688 kHz, a ratio error of 20.6%. The faults check of ``signoff
       run signoff/array.toml`` catches it by spec:fc_ratio.
   * - 10
     - fc ratio fails at fast_hot with a fixed ladder current
     - With a fixed I_L the tap step follows the rppd sheet resistance while
       the log of the ratio scales with 1/VT. The spacing ends up 7 to 9% short
       at fast_hot.
     - critical
     - I_L is mirrored from the PTAT core into segments drawn from the same
       rppd unit as R_ptat, and dV is set from the measured kappa of the tail
       units. The ratio bench runs the array with its own bias cell.
     - ``array:spec:fc_ratio``. The segment exists as the signed-off
       ``ladder_segment`` cell: one straight rppd of 0.8 by 77 um, 24.74 kohm
       at tt from the kit's model and from an ngspice .op at commit ab42d0b
       (the primitives report). R_ptat in ``bias`` is 14 of the same units, and
       I_L is twice the core current, so dV = VT ln(8)/7 by hand
       (``test_segment_step_against_the_ptat_hand_value``: 7.90 mV on the
       schematic at tt against 7.68 mV). The extracted bias cell gives 7.90,
       7.17 and 9.42 mV at tt, slow_cold and fast_hot at commit 2124a64, each
       in proportion to the corner's VT to within 0.3%. On the extracted
       ``array8`` of commit 2763b15 the ratio bench gives a worst error of
       1.16%, 1.14% and 1.54% at tt, slow_cold and fast_hot (row fc_ratio),
       with the top pair 1.16% and 1.54% short at tt and fast_hot, and 1.08 to
       1.56% at the five crossings, 1.21% at ff with wcs and 1.56% at ss with
       bcs (*Filterbank array*, Adjacent ratio).
   * - 11
     - Area budget too small
     - A cap array with a full dummy ring and TopMetal1 buses, megaohm ladder
       segments for a 5 nA ladder current and one row of OTAs give a channel
       of about 23,800 um2.
     - major
     - I_L mirrored up from the PTAT current (segments near 25 kohm), narrow
       dummy strips, OTAs placed two by two, and a budget of at most
       17,000 um2 from drawn block boxes.
     - The row ``channel:spec:area`` in ``signoff lvs``: the drawn channel,
       with its transconductors two by two, the narrow dummy strips of
       ``cap_array``, the tail bank, the follower and the straps, covers
       88.56 by 132.09 um, 11,698 um2 at commit df0e488, and 90.56 by 132.09
       um, 11,962 um2, since its straps reach 1 um past the cell at each side
       for the arrays (commit 7c6fe56). ``olobank area`` holds the generator's
       box of the channel against that figure in ``make test``.
   * - 12
     - CI exceeds 60 minutes on 2 cores
     - Run one after another, RC extraction of over a thousand MIM units, long
       THD searches, 40 mismatch samples of the whole ac bench and a long
       sweep transient need roughly 70 to 93 core-minutes.
     - major
     - Time budget per step in the plan, the two sign-off configurations in
       parallel, a measured ``minutes`` for each bench, mismatch samples on the
       50 kHz bench only, a 1 ms sweep, and array10 extracted with c only.
     - The wall time of each check, taken from ``report.json`` and recorded in
       the Tests section of the olobank-tiler README, and ``make test`` on a
       clean clone. On a clean clone pinned to two cores at commit 8722e46,
       ``.ci/run`` took 17 min 23 s, the channel's benches with their 40
       mismatch samples 12.8 minutes against 16 and the faults 2.7 minutes
       against 8. At commit 1b2db7a, with the arrays 4, 8 and 10 and the idd
       bench of array8, the same run took 28 min 4 s, the arrays' drc, lvs and
       pex 3.6 minutes against 10, the array's benches 4.8 minutes against 15
       and the channel's benches 15.4 minutes against 16. At commit 23f7539,
       with KLU in every bench deck but those of dr and the transconductor (the
       Solver section of the olobank-tiler README), the same run took 18 min 33
       s, the channel's benches 10.5 minutes and the array's 2.3 minutes. At
       commit 9859d3d, with the trim case of the array's idd bench, it took
       18 min 4 s, the channel's benches 9.3 minutes and the array's 3.5
       minutes. At commit 395278e, with the ratio bench (13 runs) and the
       sweep bench (a 2 ms sweep of about 120 s a corner in place of the
       plan's 1 ms, *Filterbank array*, Sweep), it took 26 min 4 s, the
       array's benches 9.4 minutes against 15, the channel's 9.6 minutes and
       the faults 4.4 minutes. The drift and ptat benches remain in the
       pending list.

Second review
-------------

A second review of the plan raised two further cases, numbered here as in the
design review that the plan carries.

.. list-table::
   :header-rows: 1
   :widths: 4 14 32 28 22

   * - Case
     - Finding
     - Failing case
     - Rule adopted
     - Status
   * - 13
     - Channel spacing under mismatch
     - The adjacent fc ratio (limit 8%) is simulated on nominal devices only.
       A mirror ratio error d shifts a transconductor's gm by d/2. A 3/3 um
       PMOS mirror may show 8% sigma per device and the adjacent-ratio sigma
       may come close to 6%. Many arrays could then exceed the limit while the
       nominal row passes.
     - The ratio bench also runs fixed-seed mismatch samples held to the same
       8%. Mirror, input and capacitor sizes are settled from that bench before
       the channel is drawn.
     - For the channel, the mc bench runs 40 fixed-seed mismatch samples of
       the extracted channel at the 50 kHz I_set of tt (``signoff run
       signoff/channel.toml`` at commit df0e488). Q lies between 9.35 and
       11.46 (row q_window_mismatch) with a spread of 5.4% of its mean (row
       q_sigma). fc spreads by 3.9% with I_set held and by 1.6% with vf held
       at its tap voltage, which is what a ladder tap leaves to each channel.
       For the array, the ratio bench runs 10 fixed-seed mismatch samples of
       the extracted ``array8`` of commit 2763b15 at tt, with the kit's
       mismatch of the MOS devices, the rppd bodies and the cap_cmim units.
       The worst adjacent ratio error of each sample lies between 3.37 and
       5.90% (row fc_ratio_mismatch, limit 8%), and each pair's ratio spreads
       with a sigma of 2.2 to 2.9% (*Filterbank array*, Adjacent ratio).
       The kit's mismatch model puts the threshold sigma of the 4/2 um
       sg13_hv_pmos of the mirror at 4.5 mV um over the square root of its
       area, 1.6 mV, or about 5.6% of a mirror's gain at its gm/Id of 25 /V.
       That moves gm4 by 2.8% (*Channel Q under mismatch*, Hand estimate).
   * - 14
     - Load on the unbuffered output
     - v1 is the tank node, and any load on it becomes part of the resonator.
       A 2 pF load moves a 100 kHz channel to 71 kHz and raises Q from 10 to
       14.1, and a 1 Mohm load brings Q down to about 1. No bench loads the
       output.
     - The channel description states a maximum permitted output load, or a
       small buffer is added within the area and current limits. The ac, dr
       and ratio benches run both unloaded and at that load.
     - The channel drives ``out`` through an 8/2 um NMOS source follower on
       v1 with a 10/4 um sink on vb, and the permitted load is 1 pF in parallel
       with 10 Mohm. The ac, dr and tune benches run at the open output and at
       that load and give each row the worse figure. The load moves Q by at
       most 0.05 on the extracted channel at commit df0e488.
       ``test_follower_hand.py`` holds the follower's gain and its pole
       (1.51 MHz at tt at commit ab42d0b) against gm, gmb and the load. The ratio
       and sweep benches of the arrays run every output at the permitted load
       (*Filterbank array*, Adjacent ratio and Sweep).

Third review
------------

A third review, of the channel's schematic figures, raised further cases.
Case 15 changes the tune rule of finding 5, case 16 the tail units and the
load mirror, and case 17 gives the bias benches of findings 4 and 6 their
limits.

.. list-table::
   :header-rows: 1
   :widths: 4 14 32 28 22

   * - Case
     - Finding
     - Failing case
     - Rule adopted
     - Status
   * - 15
     - The tune bench refuses a channel that tunes past its sweep
     - The in-window run reaches the 0.05 nA start of the sweep at every
       corner (Q 10.5 at 267 Hz at tt on the extracted channel of commit
       74b61f0, with 4/4 um tail units). The rule of
       finding 5 then gives neither figure, and ``channel:spec:tune_low`` and
       ``channel:spec:tune_high`` stay open.
     - Where the in-window run reaches an end of the sweep, the fc at that end
       is given as a bound in the row's own sense. The start of the sweep
       bounds fc_low from above and its end bounds fc_high from below. The
       bench prints such a figure as a bound. The 50 kHz setting outside the
       window still fails the bench, and an island still does not count.
     - ``in_window_run`` marks each end of the run that reaches the sweep.
       Its pytest cases cover a run that reaches the start, the end, both and
       neither, Q just inside and just outside the window at the sweep ends,
       garbled sweeps, the islands of finding 5 and the 50 kHz setting outside
       the window (``test_run_reaching_a_sweep_end_gives_a_bound``,
       ``test_window_limits_at_the_sweep_ends``,
       ``test_garbled_sweep_fails``,
       ``test_island_above_an_out_of_window_stretch_is_not_counted``,
       ``test_island_below_an_out_of_window_stretch_is_not_counted``,
       ``test_target_setting_outside_the_window_fails``). The tune bench on
       synthetic sweeps gives bounds at both ends or at one, takes the worse
       load past a bound, fails on the setting outside the window and prints
       a line for each bound ahead of the figures
       (``test_tune_gives_bounds_when_the_window_covers_the_sweep``,
       ``test_tune_bounds_only_the_end_that_the_run_reaches``,
       ``test_tune_takes_the_worse_load_past_a_bound``,
       ``test_tune_fails_when_the_target_setting_is_outside_the_window``,
       ``test_main_prints_the_bound_lines_ahead_of_the_figures``). On the
       extracted channel at commit df0e488 fc_low is bounded by the sweep
       start at 2.48 to 2.64 kHz and fc_high is 409 to 711 kHz, both rows met
       at every corner (*Gyrator channel*, Tuning range).
   * - 16
     - Q leaves its window under mismatch
     - A probe of the schematic channel, 40 fixed-seed samples at tt with
       I_set held at the 50 kHz value, gave Q mean 10.45, sigma 6.7% and one
       sample at 12.83. The single 4/4 um gm4 tail unit carried 11% less
       current there.
     - Row q_window_mismatch: every one of 40 samples inside 7.5 to 12.5.
       gm4's and gm1's tails get more area than one unit, or the Q centre
       moves down, with the area budget held.
     - Both. Tail units of 10/4 um keep the bank's row length and take 2.5
       times the area, and a 4/2 um load mirror moves the centre down
       (*Channel Q under mismatch*). On the schematic the spread falls from
       5.40% to 4.29% and the mean from 10.59 to 10.05 (``make mismatch`` at
       commit e20b0a1). On the extracted channel at commit df0e488 the 40
       samples of the mc bench lie between 9.35 and 11.46 with a spread of
       5.37%, against 9.22 to 11.97 and 5.79% with the 4/4 um tails and
       3/3 um mirror of commit b851de5, and the channel covers 11,698 um2. The mc reader
       and the study script fail on a sample with no peak, a garbled or
       missing sample file, fewer samples than asked and a missing or
       garbled variant (``tests/python/test_mismatch.py``), and
       ``tests/python/test_mismatch_hand.py`` holds the spread against a
       hand estimate from the kit's coefficients within 30%.
   * - 17
     - Bias start-up and bottom-tap tracking have no limit
     - Findings 4 and 6 named benches for the zero-current state and for the
       tap follower, but no row held their figures. A bias cell that starts in
       1 ms, or follows the replica with 5 mV of error, would pass.
     - Rows bias_startup (the ladder and reference currents within 1% of
       their steady values 100 us after a ramp of vdd, and in a .op started
       from the zero state) and tap_follow (1 mV) in the array's limits.
     - Both rows are met on the extracted ``bias`` cell at tt, slow_cold and
       fast_hot in ``signoff run signoff/array.toml`` (commit 2124a64), as in
       findings 4 and 6, and at the crossings of the corners (the bias report).

Fourth review
-------------

A fourth review ran the signed-off channel on two cores from a clean clone and
probed its extracted netlist with its own decks. It raised two more cases.

.. list-table::
   :header-rows: 1
   :widths: 4 14 32 28 22

   * - Case
     - Finding
     - Failing case
     - Rule adopted
     - Status
   * - 18
     - No run holds the time budget on two cores
     - A clean clone pinned to two cores passed in 28 min 52 s with the
       channel configuration alone. Its benches took 23.6 minutes against the
       16 of the budget (dr 438 to 611 s and tune 175 to 202 s a corner). The
       plan held the budget from ``report.json`` on every landing, which only
       a timed test could do, and the project has none.
     - Every change that adds or alters a bench is followed by a whole run on
       a clean clone pinned with ``taskset -c 0,1``, and the wall time of each
       check and bench goes into the README with its commit. A step over its
       budget is repaired before the next bench is added.
     - The dr bench fits its 1% THD input from two transients and confirms
       it with one more, the loaded output starting from the open result (7
       transients a corner, 14 to 18 before), and the tune bench follows its
       window on every third grid point and finds each end on the whole grid.
       Every row but dr is unchanged and dr_db moved by at most 0.02 dB. On a
       clean clone pinned to two cores at commit 8722e46 the benches took 12.8
       minutes against 16 (dr 223 to 236 s and tune 67 to 87 s a corner), the
       faults 2.7 minutes and ``.ci/run`` 17 min 23 s. The README gives each
       time.
   * - 19
     - The crossings describe an earlier channel
     - The crossings report gave Q of 10.52 to 10.97 at commit f78d829, with
       4/4 um tail units and a 3/3 um mirror. The locked corners of the
       resized channel give 9.57 to 10.38, so no run showed it at sf, fs,
       3.6 V or with the passives against the transistors.
     - A block's crossings are run again whenever its sizes or floorplan
       change, because a figure of an earlier design closes nothing.
     - Run again at commit ab42d0b on the extracted channel with 10/4 um
       tail units and the 4/2 um mirror. Q lies between 9.74 and 10.29 and
       wc_error_pct is at most 1.66% at the five crossings, inside every
       locked limit of the ac bench (*Channel at the crossings of the
       corners*). The bias and startup benches ran at the same crossings at
       commit bbe9416 on the extracted bias cell and ladder segments, and
       tap_follow and bias_startup hold at each (*Bias cell*, Crossings of
       the corners). The ratio and idd benches of ``array8`` ran there on the views of
       commit 2763b15, and fc_ratio and supply_per_channel hold at each, the
       latter with the top channel at 100 kHz (*Channel at the crossings of
       the corners*, Arrays). The drift bench is not built and the sweep
       bench was not run there, so ``release:study:crossings`` in
       ``signoff/pending`` holds the arrays' crossings open.

Fifth review
------------

A fifth review probed the extracted ``array8`` and ``array4`` on their own
bias cells with its own decks and measurement, and raised two more cases.

.. list-table::
   :header-rows: 1
   :widths: 4 14 32 28 22

   * - Case
     - Finding
     - Failing case
     - Rule adopted
     - Status
   * - 25
     - The spacing is compressed, which spends the ratio margin before
       mismatch
     - Every adjacent ratio of ``array8`` lies below 1.2585 at each corner,
       from -1.3% at the bottom pair to -2.8% at the top at tt, so fc7/fc0 is
       4.35 against 5.
     - dV is centred on the ratio measured on the extracted ``array8`` at tt,
       after it is set from kappa.
     - The ratio bench on the extracted ``array8`` with one unit per segment
       gave -1.30% to -2.85% at tt (views of commit 5a7a3cc) and a worst of
       7.36% in its 10 samples. The tiler's reference step became 1.10 units
       at commit 2763b15, which puts the end pairs at +0.86% and -1.16% at tt,
       fc7/fc0 at 4.997 and the worst of 10 samples at 5.90% (*Filterbank
       array*, Adjacent ratio).
   * - 26
     - Every array is spaced as ``array8``
     - The extracted ``array4`` had its channels at 20.8, 25.9, 32.1 and 39.7
       kHz at tt, the lower half of ``array8``, because the bias cell steps
       every tap by the same dV whatever N is.
     - The tiler sets dV from N so that every array spans 20 to 100 kHz at
       tt.
     - The segment of an N-channel array has 7/(N-1) times the unit's
       resistance, folded into an odd count of bodies above one unit, at
       commit 6f67794. One .ac of each extracted array at tt (commit 93a4a77)
       puts ``array4``, ``array8`` and ``array10`` between 20.8 and 90.8 kHz,
       in order, with spans of 4.36, 4.35 and 4.37. With the centred step of
       commit 2763b15 the same bench gives 5.002, 4.997 and 5.014, every array
       from 20.8 to 104.2 kHz (*Filterbank array*, Ladder step). The sweep
       bench finds the four channels of the extracted ``array4`` peaking in
       order at the three corners (row sweep_order), each about 0.80 of its fc
       late, with channel 3 above the sweep's start at tt and fast_hot
       (``misses:sweep_peak_lag`` and ``misses:sweep_top_above_start``).
   * - 27
     - Hand wc above the .ac peak at 100 kHz
     - The 8/2 um devices of gm2 and gm3 in moderate inversion put the
       paper's wc 10.8 to 14.1% high.
     - Inputs and diodes of 16/1 um.
     - wc_agreement 3.33 to 3.73% at commit ca0e852.

Random draws of generator mutations
-----------------------------------

Two reviews scored the project's checks against a random draw of ten
mutations of the generator. Each mutation changes one site of the named files
(a constant, an operator or a call) in a copy of the project. A draw is a
score and never gates CI. Each survivor that changes the design stands in
``signoff/pending`` as a ``misses:`` row, and a survivor that leaves every
view or the merged masks as they were is counted as equivalent.

.. list-table::
   :header-rows: 1
   :widths: 10 22 22 46

   * - Seed
     - Files drawn from
     - Score
     - Survivors
   * - 2026122304
     - ``channel.rs``, ``tail_bank.rs``, ``cap_array.rs``, ``ring.rs`` and
       ``block.rs``
     - 3 equivalent, 4 of the other 7 caught
     - The low end of every Metal2 drop 50 nm shorter in ``block.rs``
       (``misses:m2_drop_low_end``), the cap array's dummies numbered from 64
       (``misses:cap_dummy_numbering``) and the tail bank's vf gap 210 nm
       wider (``misses:tail_bank_vf_gap``).
   * - 2026122305
     - ``array.rs``, ``bias.rs`` and ``ladder.rs`` (377 sites)
     - 7 of 10 caught, by ``signoff`` drc (5), lvs (3) and the workspace
       tests (2), some by more than one
     - ``CORE_FINGERS`` 4 to 5 in ``bias.rs`` (``misses:bias_core_fingers``),
       the strip's Metal4 risers 250 nm wide instead of 300 nm in
       ``array.rs`` (``misses:strip_riser_width``), and a Metal3 rise in
       ``array.rs`` that ends at its line instead of overlapping it, which is
       equivalent because the merged mask is unchanged.

The draw with seed 2026122305 was judged by ``cargo test``, ``make`` and
``signoff run signoff/array.toml --only drc,lvs,lef``, with the spec checks
as well wherever a netlist changed.
