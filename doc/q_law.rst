Q-bias law
==========

In "An Ultrasonic Filterbank with Spiking Neurons" (Section II.A, Fig. 3) the
bias currents of two of the four transconductors follow the current of the
frequency-setting transconductor by a power of about 0.41, which reduces the
change of Q with the centre frequency. The ``law`` bench measures the same power
for this channel. It takes the gate of gm4's tail unit out to a second replica
fed with I_q, keeps every other tail on vf from the replica fed with I_set, and
searches I_set and I_q together until the channel's peak lies at 20, 30, 50, 70
or 100 kHz with Q of 10 within 0.2%. q_exponent is the slope of log I_q against
log I_set over the five points. The row is a stretch row and gates nothing.

Result
------

From ``signoff run signoff/channel.toml`` at commit df0e488, on the extracted
channel with 10/4 um tail units and a 4/2 um load mirror:

.. list-table::
   :header-rows: 1

   * - Corner
     - q_exponent
     - I_q / I_set at 20 kHz
     - I_q / I_set at 100 kHz
   * - tt
     - 0.982
     - 1.019
     - 0.987
   * - slow_cold
     - 0.974
     - 1.004
     - 0.958
   * - fast_hot
     - 0.989
     - 1.036
     - 1.015

The power lies 1.1 to 2.6% below 1 at every corner, and the damping tail needs
a current within 4.2% of one unit at every setting. The 10:10:1:1 bank already
holds Q near 10, so the channel keeps gm4's tail on vf with the others. On the
schematic of commit 6221a4c, with 4/4 um tail units and a 3/3 um mirror, the
power was 0.993 to 1.011.

Why the power differs from 0.41
-------------------------------

Q is sqrt(gm2 gm3)/gm4, and in weak inversion each gm is proportional to its
tail current. Here gm2 and gm3 both run from vf, so sqrt(gm2 gm3) follows I_f to
the first power, and gm4 must follow I_f to the first power too. In the paper's
channel only part of the gyrator is set from the ladder, while *feedbackbias* and
*offset* are common to all filters. With one of gm2 and gm3 fixed, sqrt(gm2 gm3)
follows the ladder current to the power 0.5, and a power near 0.5 is what holds
Q. The paper gives 0.41 without a derivation. The power near 1 measured here is
the same argument with both gyrator tails on the ladder.

The residue from 1 has the same sign at every corner and follows the small fall
of Q with frequency at a fixed 10:1 ratio. In the ac bench of the same run, at
the open output, Q falls from 10.20 at 20 kHz to 9.88 at 100 kHz at tt, from
10.05 to 9.57 at slow_cold and from 10.37 to 10.16 at fast_hot. If Q goes as
f to the power s at a fixed ratio, gm4 must follow I_set to the power 1 + s to
hold it, and these falls give 0.980, 0.970 and 0.987, within 0.004 of the law
bench.
