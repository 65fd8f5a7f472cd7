Channel at the crossings of the corners
=======================================

The locked corners of the channel move the process, the supply, the
temperature and the passives together. Five crossings pull them apart. The
skewed processes sf and fs run at 3.3 V and 27 C, tt runs at 3.6 V, and the
passives are set against the transistors at the slow and fast ends (ss with
bcs, ff with wcs). ``signoff/crossings.toml`` holds the five corners, the
library and the ac bench of the channel's configuration, and no specification
rows. Every cell is extracted with wire resistance and capacitance.

The crossings are run again whenever the channel's sizes or floorplan change.
The figures below describe the channel with 10/4 um tail units and a 4/2 um load
mirror. They come from commit ab42d0b, outside CI, on two cores, with the views
that ``make views`` writes at that commit. Those views are byte for byte the
ones of the sign-off run at commit df0e488.

.. code-block:: sh

   make views
   taskset -c 6,7 signoff run signoff/crossings.toml -v
   taskset -c 6,7 signoff sim -j 2 signoff/crossings.toml ac

``signoff run`` passed drc, lvs, pex and lef on all ten cells in 11 s, with
cap_array and ladder_segment extracted with resistance (136 and 3 resistors of
wiring). The run ends SIGNOFF FAIL at its spec check, because the configuration
holds no specification row, and for the same reason it runs no bench.
``signoff sim`` then ran the ac bench at the five crossings on the extracted
channel and replica in 152 s and exited 0. Extraction matched the schematic
uniquely for both cells, and every figure below is taken from the bench's log at
each crossing (``build/signoff/crossings.sim.ac/spec/ac``).

Results
-------

q_min, q_max and wc_error_pct are the worse of the open output and the permitted
load of 1 pF in parallel with 10 Mohm. q_50k and I_set at 50 kHz are given for
the open output first and the load second.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd (V)
     - temp (C)
     - res/cap
     - q_min
     - q_max
     - q_50k
     - wc_error_pct
     - I_set at 50 kHz (nA)
   * - sf
     - sf
     - 3.3
     - 27
     - typ/typ
     - 9.840
     - 10.193
     - 10.084, 10.105
     - 1.337
     - 10.124, 10.124
   * - fs
     - fs
     - 3.3
     - 27
     - typ/typ
     - 9.918
     - 10.230
     - 10.137, 10.159
     - 1.375
     - 9.934, 9.934
   * - tt_3v6
     - tt
     - 3.6
     - 27
     - typ/typ
     - 9.896
     - 10.224
     - 10.125, 10.147
     - 1.268
     - 10.016, 10.016
   * - slow_bcs
     - ss
     - 3.0
     - 0
     - bcs/bcs
     - 9.994
     - 10.294
     - 10.208, 10.232
     - 1.656
     - 8.414, 8.415
   * - fast_wcs
     - ff
     - 3.0
     - 85
     - wcs/wcs
     - 9.735
     - 10.119
     - 9.993, 10.014
     - 1.274
     - 12.943, 12.944

Every crossing holds the locked Q window of 7.5 to 12.5 (rows q_low and q_high)
and the 10% of wc_agreement. Q lies between 9.735 (fast_wcs) and 10.294
(slow_bcs), inside the 9.57 to 10.38 that ``signoff run signoff/channel.toml``
gives at the three locked corners at commit df0e488. wc_error_pct is at most
1.656 (slow_bcs). At every crossing Q is highest at the 20 kHz setting and
lowest at 100 kHz. No bench failed.

With the passives against the transistors, C1 in the wc figure is 1.937 pF at
slow_bcs and 2.333 pF at fast_wcs, against 2.134 pF at typical. I_set at 50 kHz
is then 8.41 nA at slow_bcs (0 C) and 12.94 nA at fast_wcs (85 C), while q_min
and q_max stay within 0.2 of their values at tt_3v6.

At commit f78d829, with 4/4 um tail units and a 3/3 um mirror, the same
crossings gave Q of 10.52 to 10.97. Those figures belong to that earlier
channel and close nothing for the present one.

At commit 4df7ab8 the channel's straps reach 1 um past the cell at each side
for the arrays. ``taskset -c 4,5,6,7 signoff sim -j 3 signoff/crossings.toml ac``
ran the ac bench at the five crossings again on the extracted channel and gave
every figure of the table above to within 0.001 (Q) and 0.001% (wc_error_pct).

Arrays
------

``signoff/crossings.toml`` also holds ``array8`` with its ratio and idd
benches. ``taskset -c 6,7 signoff sim -j 2 signoff/crossings.toml ratio idd``
ran both on the extracted array of commit 2763b15, with the centred ladder
step, with wire resistance and at each crossing's own supply. In the idd
bench's trim case a source on trim_top sets fc of out7 to 100 kHz (*Filterbank
array*, Supply current), and the ratio bench runs the array on its own bias
cell (*Filterbank array*, Adjacent ratio).

.. list-table::
   :header-rows: 1

   * - Crossing
     - vdd (V)
     - ratio_error_pct
     - supply per channel, trim and bias case (uA)
     - trim current (nA)
     - I_L (uA)
     - tail unit current, channel 0 and channel 7 at 100 kHz (nA)
   * - sf
     - 3.3
     - 1.25
     - 0.512, 0.517
     - -5.8
     - 0.319
     - 4.054, 21.37
   * - fs
     - 3.3
     - 1.08
     - 0.509, 0.518
     - -11.6
     - 0.319
     - 4.061, 20.96
   * - tt_3v6
     - 3.6
     - 1.08
     - 0.514, 0.522
     - -11.6
     - 0.320
     - 4.077, 21.12
   * - slow_bcs
     - 3.0
     - 1.56
     - 0.492, 0.523
     - -46.0
     - 0.324
     - 4.099, 17.66
   * - fast_wcs
     - 3.0
     - 1.21
     - 0.587, 0.549
     - 37.1
     - 0.341
     - 4.368, 27.53

Every crossing holds the 8% of fc_ratio, at most 1.56% (slow_bcs, top pair),
and the 4.0 uA of supply_per_channel, at most 0.587 uA (fast_wcs). The parts
of the supply add up to the current of the sources within 0.034%, and each
search ended after three steps. With the centred step the bias case puts the
top channel above 100 kHz at four crossings, so the trim source sinks part of
I_L there. With the passives against the transistors the ladder current moves
by under 7% from tt, because R_ptat and the ladder are drawn from the same
rppd unit.
