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

``signoff/crossings.toml`` also holds ``array8`` and its idd bench.
``taskset -c 4-7 signoff sim -j 4 signoff/crossings.toml idd`` with the bench
of commit 6135208 ran both of its cases on the extracted array with wire
resistance, at each crossing's own supply. In the trim case a source on
trim_top sets fc of out7 to 100 kHz (*Filterbank array*, Supply current).

.. list-table::
   :header-rows: 1

   * - Crossing
     - vdd (V)
     - supply per channel, trim and bias case (uA)
     - trim current (nA)
     - I_L (uA)
     - tail unit current, channel 0 and channel 7 at 100 kHz (nA)
   * - sf
     - 3.3
     - 0.514, 0.493
     - 24.5
     - 0.319
     - 4.055, 21.25
   * - fs
     - 3.3
     - 0.510, 0.494
     - 18.9
     - 0.319
     - 4.062, 20.91
   * - tt_3v6
     - 3.6
     - 0.515, 0.498
     - 19.0
     - 0.320
     - 4.078, 21.07
   * - slow_bcs
     - 3.0
     - 0.489, 0.498
     - -18.2
     - 0.324
     - 4.100, 17.62
   * - fast_wcs
     - 3.0
     - 0.591, 0.525
     - 74.5
     - 0.341
     - 4.369, 27.50

Every crossing holds the 4.0 uA of supply_per_channel, at most 0.591 uA
(fast_wcs), and the parts of the supply add up to the current of the sources
within 0.034%. Each search ended after three steps, with fc of out7 within
0.03% of 100 kHz. The bias case's figures equal those of the earlier run at
commit 4df7ab8. With the passives against the transistors the ladder current
moves by under 7% from tt, because R_ptat and the ladder are drawn from the
same rppd unit.

