Channel Q under mismatch
========================

Q of the channel is sqrt(gm2 gm3)/gm4, and in weak inversion each gm follows the
current of its tail. The tails are units of one bank on vf in the ratio
10:10:1:1, so a unit's threshold shift moves Q by gm/Id times that shift, and
gm4's tail of a single unit sets most of the spread. The kit draws the threshold
shift of an sg13_hv_nmos with a sigma of 7 mV um over the square root of its
gate area (delvto_mm in the kit's mismatch parameters), so a 4/4 um unit has
1.75 mV, or about 4.8% of its current at a gm/Id of 27.5 /V.

The drawn channel takes tail units of 10/4 um and a 4/2 um load mirror. It keeps
the 10:10:1:1 ratio in current and the length of the bank's rows, so the bank
grows only in height, and the smaller mirror gate moves Q's centre down to 10.

Study
-----

``make mismatch`` builds each variant of ``benches/mismatch_variants.toml`` with
``olobank views`` from its sizes and runs the mc bench on 40 fixed-seed mismatch
samples of its schematic at tt (``benches/mismatch.py``). Every sample holds the
nominal 50 kHz I_set of its variant, as the mc row does, and then runs again
with vf held at the nominal tap voltage through 1 ohm, which gives the fc
spread that a ladder tap would leave. Each sample's header loads the kit's
``_mismatch`` sections with ``.option seed`` set to the sample's number, as
``signoff`` does. The idd bench runs once per variant at nominal tt. The table
below is ``doc/mismatch.csv`` from ``make mismatch`` at commit e20b0a1.

.. list-table::
   :header-rows: 1

   * - Variant
     - Tails
     - Mirror
     - Q mean
     - Q sigma
     - Q least, greatest
     - fc sigma, vf held
     - Channel, bank (um2)
     - Supply at 100 kHz
   * - base
     - 4/4 um, 1 and 10 units
     - 3/3 um
     - 10.59
     - 5.40%
     - 9.13, 11.58
     - 1.29%
     - 10,544, 1,120
     - 0.868 uA
   * - units_2
     - 4/4 um, 2 and 20 units
     - 3/3 um
     - 10.42
     - 5.45%
     - 9.41, 11.44
     - 1.07%
     - 15,745, 1,893
     - 0.858 uA
   * - unit_6_6
     - 6/6 um, 1 and 10 units
     - 3/3 um
     - 10.54
     - 4.23%
     - 9.33, 11.42
     - 1.13%
     - 14,613, 1,967
     - 0.866 uA
   * - mirror_3_2
     - 4/4 um, 1 and 10 units
     - 3/2 um
     - 9.90
     - 5.48%
     - 8.47, 10.91
     - 1.60%
     - 10,544, 1,120
     - 0.868 uA
   * - unit_10_4
     - 10/4 um, 1 and 10 units
     - 3/3 um
     - 10.53
     - 4.17%
     - 9.35, 11.40
     - 1.12%
     - 11,521, 1,930
     - 0.868 uA
   * - unit_10_4_mirror_3_2
     - 10/4 um, 1 and 10 units
     - 3/2 um
     - 9.85
     - 4.44%
     - 8.66, 10.78
     - 1.48%
     - 11,521, 1,930
     - 0.868 uA
   * - unit_10_4_mirror_3_2_5
     - 10/4 um, 1 and 10 units
     - 3/2.5 um
     - 10.17
     - 4.26%
     - 8.99, 11.06
     - 1.27%
     - 11,521, 1,930
     - 0.868 uA
   * - unit_10_4_mirror_4_2 (drawn)
     - 10/4 um, 1 and 10 units
     - 4/2 um
     - 10.05
     - 4.29%
     - 8.85, 10.91
     - 1.38%
     - 11,698, 1,930
     - 0.868 uA

Q sigma is over n - 1 and relative to the mean. No sample of any variant leaves
the window of 7.5 to 12.5. The areas are the boxes of the drawn ``channel`` and
``tail_bank`` from their LEF views. units_2 takes half the unit current, so its
50 kHz I_set is 4.78 nA against 9.56 nA. The generator draws its bank with
half of the gm4 units at each end of the upper row and half of the gm1 units at
each end of the lower row, so every tail shares the bank's vertical axis.

A 40-sample sigma is known to about 11%. The same study with 200 samples
(``python3 benches/mismatch.py benches/mismatch_variants.toml
build/study/mismatch200 200 3`` at commit e20b0a1) gives Q sigma of 5.72% for
base, 5.05% for units_2, 4.44% for unit_6_6, 5.75% for mirror_3_2, 4.37% for
unit_10_4, 4.65%, 4.45% and 4.48% for the three 10/4 um variants with a smaller
mirror, and no sample outside the window.

8/8 um units do not fit the channel's floorplan. The bank is then 123.5 um
wide, wider than the cap array, and gm3 lies to the right of the bank's tracks,
so the generator refuses the channel and the variant is not in the table.

Hand estimate
-------------

``benches/mismatch_hand.py`` gives the spread from the kit's coefficients and
an operating point of each variant at its 50 kHz I_set. A tail of N units of
W by L moves by

    s = sqrt((gm/Id delvto_mm)^2 + factuo_mm^2) / sqrt(N W L)

and Q by sqrt(s4^2 + (s2^2 + s3^2)/4). gm4's load mirror adds a term of its
own. gm3's output drives only the gate of gm2, so the loop holds gm3 at balance,
and gm2 carries only the small error currents of gm1 and gm4, so a mirror gain
error e moves their gm by e squared. gm4's output current is free, so its gm
moves by e/2, where e is gm/Id of the PMOS times sqrt(2) times its threshold
sigma (4.5 mV um over the square root of its area). From
``python3 benches/mismatch_hand.py benches/mismatch_variants.toml
doc/mismatch.csv`` at commit e20b0a1:

.. list-table::
   :header-rows: 1

   * - Variant
     - Tails
     - gm4 mirror
     - Both
     - Study, 40 samples
   * - base
     - 4.93%
     - 2.58%
     - 5.56%
     - 5.40%
   * - units_2
     - 3.55%
     - 2.58%
     - 4.39%
     - 5.45%
   * - unit_6_6
     - 3.27%
     - 2.58%
     - 4.17%
     - 4.23%
   * - mirror_3_2
     - 4.93%
     - 3.21%
     - 5.88%
     - 5.48%
   * - unit_10_4
     - 3.18%
     - 2.58%
     - 4.10%
     - 4.17%
   * - unit_10_4_mirror_3_2
     - 3.18%
     - 3.21%
     - 4.52%
     - 4.44%
   * - unit_10_4_mirror_3_2_5
     - 3.18%
     - 2.85%
     - 4.27%
     - 4.26%
   * - unit_10_4_mirror_4_2
     - 3.18%
     - 2.79%
     - 4.23%
     - 4.29%

gm/Id is 27.5 to 28.0 /V for the tail units and 24.4 to 24.8 /V for the mirror.
The estimate holds every variant within 8% except units_2, where the samples
lie 24% above it, and 15% above it at 200 samples. That residue is not
explained here.
``tests/python/test_mismatch_hand.py`` holds the tails' term alone against the
base variant, and both terms against base and the drawn channel, each within
30%, and checks that twice or half the estimate fails.

Choice
------

The tails' term shrinks with the square root of the unit's area, wherever the
area goes. Two units for gm1 and gm4, or 6/6 um units, widen the bank past the
cap array and add 39% to 49% to the channel's area. 10/4 um units take 2.5
times the area in the same row length, so the channel only grows by the bank's
12 um of height, and the spread falls from 5.4% to 4.2%. At that point the
tails' term and gm4's mirror term are about equal, so a larger tail unit alone
buys little more.

The mean Q of 10.6 on the schematic sits 0.6 above the window's centre, and
extraction added 0.14 to it (10.73 over the 40 samples of the extracted channel
at commit b851de5). The mirror's gate area sets its pole and with it the lag
that raises Q, so a smaller mirror moves the centre down. A 3/2 um mirror
moves it by 0.7 but raises gm4's mirror term to 3.2%. The 4/2 um mirror moves
it by 0.5 at a term of 2.8%, with a gate of 8 um2 against the 9 um2 of 3/3 um. The drawn channel therefore takes 10/4 um
tail units, the replica and the follower's sink of the same unit, and a 4/2 um
mirror.

The spread does not reach 3%. Below about 4% both the tail units and gm4's mirror
must grow, and a larger mirror raises Q again unless the degeneration's lead
grows with it. That is left for a later change.

Cost in THD
-----------

In the testbench vf is the gate of a replica fed by a current, near 3.8 Mohm
at 9.6 nA, and the tail nodes swing with the input. vf follows them through the
tail units' gate-drain capacitance, which grows with their width, and every
tail current follows vf. On the extracted channel the dynamic range falls by
2.8 to 4.1 dB against the 4/4 um bank (*Gyrator channel*, Results). Held at the same voltage through 1 ohm, vf no longer
moves, and THD at each input falls by a factor of 2 to 3 (the feed bench in
``make studies`` at commit e20b0a1, on the schematic at tt):

.. list-table::
   :header-rows: 1

   * - Input (mV peak)
     - base, vf fed
     - base, vf held
     - drawn, vf fed
     - drawn, vf held
   * - 30
     - 0.46%
     - 0.17%
     - 0.65%
     - 0.22%
   * - 50
     - 0.70%
     - 0.28%
     - 0.97%
     - 0.35%
   * - 70
     - 0.83%
     - 0.36%
     - 1.16%
     - 0.44%
   * - 100
     - 0.99%
     - 0.49%
     - 1.34%
     - 0.57%

In the array vf of each channel is a ladder tap. Its resistance to the
follower that drives the bottom tap is at most seven segments of about
25 kohm, a twentieth of the replica's, so the channel's distortion there lies
near the held columns. The dr row keeps the replica feed, which is the worse
case, and is still met on the extracted channel.

Extracted channel
-----------------

From ``signoff run signoff/channel.toml``, on the channel extracted with wire
resistance and capacitance, at tt over 40 samples:

.. list-table::
   :header-rows: 1

   * - Design
     - Run
     - Q mean
     - Q sigma
     - Q least, greatest
     - Area (um2)
   * - 4/4 um tails, 3/3 um mirror
     - commit b851de5
     - 10.73
     - 5.79%
     - 9.22, 11.97
     - 10,544
   * - 10/4 um tails, 4/2 um mirror
     - commit e20b0a1
     - 10.22
     - 5.37%
     - 9.35, 11.46
     - 11,698

The window is met with 1.04 to spare above and 1.85 below, against 0.53 above
before. The area row is met with 8,302 um2, or 42% of its 20,000 um2, to spare.
On the extracted channel the spread is larger than on the schematic (4.29%).
``signoff sim signoff/channel.toml mc --samples 200`` at commit e20b0a1 gives
5.11% over 200 samples, between 9.00 and 11.46, against 4.48% on the schematic,
so the difference is more than the samples' own scatter. Its cause is not
taken apart here. With vf held at its tap voltage of 0.434 V the extracted fc
spreads by 1.58% over the 40 samples, against 3.94% with I_set fed through the
replica.
