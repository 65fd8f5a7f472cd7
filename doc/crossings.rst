Channel at the crossings of the corners
=======================================

The locked corners of the channel move the process, the supply, the
temperature and the passives together. Five crossings pull them apart. The
skewed processes sf and fs run at 3.3 V and 27 C, tt runs at 3.6 V, and the
passives are set against the transistors at the slow and fast ends. The ac bench
ran once at each crossing on the extracted channel and replica, outside CI, at
commit f78d829, with the views that ``make views`` writes at that commit. Extraction matched the
schematic uniquely for both cells in every run. ``signoff/crossings.toml`` holds
the five corners, the library and the ac bench of the channel's configuration,
and no specification rows. The runs were these.

.. code-block:: sh

   signoff validate signoff/crossings.toml
   taskset -c 6,7 signoff sim signoff/crossings.toml ac --corner sf --out /tmp/crossings/sf
   taskset -c 6,7 signoff sim signoff/crossings.toml ac --corner fs --out /tmp/crossings/fs
   taskset -c 6,7 signoff sim signoff/crossings.toml ac --corner tt_3v6 --out /tmp/crossings/tt_3v6
   taskset -c 6,7 signoff sim signoff/crossings.toml ac --corner slow_bcs --out /tmp/crossings/slow_bcs
   taskset -c 6,7 signoff sim signoff/crossings.toml ac --corner fast_wcs --out /tmp/crossings/fast_wcs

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
     - 10.607
     - 10.747
     - 10.723, 10.747
     - 1.3666
     - 10.137, 10.138
   * - fs
     - fs
     - 3.3
     - 27
     - typ/typ
     - 10.651
     - 10.841
     - 10.789, 10.814
     - 1.3958
     - 9.9418, 9.9422
   * - tt_3v6
     - tt
     - 3.6
     - 27
     - typ/typ
     - 10.639
     - 10.806
     - 10.769, 10.794
     - 1.3251
     - 10.03, 10.03
   * - slow_bcs
     - ss
     - 3.0
     - 0
     - bcs/bcs
     - 10.739
     - 10.973
     - 10.898, 10.925
     - 1.6296
     - 8.4252, 8.4256
   * - fast_wcs
     - ff
     - 3.0
     - 85
     - wcs/wcs
     - 10.524
     - 10.639
     - 10.616, 10.639
     - 1.2848
     - 12.946, 12.947

Every crossing holds the locked Q window of 7.5 to 12.5 (rows q_low and q_high)
and the 10% of wc_agreement. Q lies between 10.524 (fast_wcs) and 10.973
(slow_bcs), and wc_error_pct is at most 1.6296 (slow_bcs). No bench failed.
