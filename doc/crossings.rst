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
The figures below describe the channel with 16/1 um inputs and diodes, 10/4 um
tail units and a 4/2 um load mirror. They come from commit ca0e852, outside CI,
with the views that ``make views`` writes at that commit, and the sf crossing
from commit fa47a97, whose bench runs the .op of the wc figure on the default
solver (*Gyrator channel*, Testbench).

.. code-block:: sh

   make views
   taskset -c 1 signoff sim signoff/crossings.toml ac
   taskset -c 1 signoff sim signoff/crossings.toml ac --corner sf

drc, lvs, pex and lef of the cells are those of ``signoff run
signoff/channel.toml`` on the same views. ``signoff sim`` ran the ac bench at
the five crossings on the extracted channel and replica, and every figure below
is taken from the bench's log at each crossing
(``build/signoff/crossings.sim.ac/spec/ac``).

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
     - 9.634
     - 10.032
     - 9.789, 9.810
     - 3.420
     - 9.551, 9.551
   * - fs
     - fs
     - 3.3
     - 27
     - typ/typ
     - 9.654
     - 10.068
     - 9.815, 9.836
     - 3.344
     - 9.400, 9.401
   * - tt_3v6
     - tt
     - 3.6
     - 27
     - typ/typ
     - 9.692
     - 10.097
     - 9.848, 9.869
     - 3.295
     - 9.465, 9.466
   * - slow_bcs
     - ss
     - 3.0
     - 0
     - bcs/bcs
     - 9.725
     - 10.177
     - 9.900, 9.923
     - 3.627
     - 7.946, 7.947
   * - fast_wcs
     - ff
     - 3.0
     - 85
     - wcs/wcs
     - 9.513
     - 9.880
     - 9.658, 9.677
     - 3.399
     - 12.210, 12.210

Every crossing holds the locked Q window of 7.5 to 12.5 (rows q_low and q_high)
and the 10% of wc_agreement. Q lies between 9.513 (fast_wcs) and 10.177
(slow_bcs), inside the 9.50 to 10.22 that ``signoff run signoff/channel.toml``
gives at the three locked corners at commit ca0e852. wc_error_pct is at most
3.627 (slow_bcs), at the 100 kHz setting. At every crossing Q is highest at
the 20 kHz setting and lowest at 100 kHz.

At commit ca0e852 the bench failed at sf, because KLU found the matrix
singular at the noise node of one 16/1 um input device in the .op of the wc
figure, and ngspice went on by gmin stepping. That .op now runs on the default
solver, which reaches the same operating point to a part in 1e5 at tt.

With the passives against the transistors, C1 in the wc figure is 1.932 pF at
slow_bcs and 2.328 pF at fast_wcs, against 2.130 pF at typical. I_set at 50 kHz
is then 7.95 nA at slow_bcs (0 C) and 12.21 nA at fast_wcs (85 C), while q_min
and q_max stay within 0.2 of their values at tt_3v6.

Arrays
------

``signoff/crossings.toml`` also holds ``array8`` with its ratio and idd
benches. ``taskset -c 0 signoff sim signoff/crossings.toml ratio`` and
``taskset -c 0,1 signoff sim signoff/crossings.toml idd`` ran both on the
extracted array of commit ca0e852, with wire resistance and at each crossing's
own supply. In the idd bench's trim case a source on trim_top sets fc of out7
to 100 kHz (*Filterbank array*, Supply current), and the ratio bench runs the
array on its own bias cell (*Filterbank array*, Adjacent ratio).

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
     - 1.26
     - 0.500, 0.517
     - -24.9
     - 0.319
     - 4.058, 19.36
   * - fs
     - 3.3
     - 1.39
     - 0.498, 0.518
     - -29.4
     - 0.319
     - 4.065, 19.10
   * - tt_3v6
     - 3.6
     - 1.45
     - 0.502, 0.523
     - -29.9
     - 0.320
     - 4.081, 19.21
   * - slow_bcs
     - 3.0
     - 1.39
     - 0.482, 0.523
     - -64.8
     - 0.324
     - 4.103, 16.04
   * - fast_wcs
     - 3.0
     - 0.72
     - 0.565, 0.549
     - 16.0
     - 0.341
     - 4.372, 24.91

Every crossing holds the 8% of fc_ratio, at most 1.45% (tt_3v6), and the
4.0 uA of supply_per_channel, at most 0.565 uA (fast_wcs). The parts of the
supply add up to the current of the sources within 0.036%, and each search
ended within three steps. The bias case puts the top channel above 100 kHz at
four crossings, so the trim source sinks part of I_L there. With the passives
against the transistors the ladder current moves by under 7% from tt, because
R_ptat and the ladder are drawn from the same rppd unit.
