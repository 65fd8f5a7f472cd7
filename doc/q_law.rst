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

From ``signoff run signoff/channel.toml`` at commit 6221a4c, on the schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - q_exponent
     - I_q / I_set at 20 kHz
     - I_q / I_set at 100 kHz
   * - tt
     - 1.004
     - 1.020
     - 1.025
   * - slow_cold
     - 0.993
     - 1.006
     - 0.993
   * - fast_hot
     - 1.011
     - 1.038
     - 1.056

The power is 1.00 within 1.1% at every corner, and the damping tail needs a
current within 6% of one unit at every setting. The 10:10:1:1 bank already holds
Q at 10, so the channel keeps gm4's tail on vf with the others.

Why the power differs from 0.41
-------------------------------

Q is sqrt(gm2 gm3)/gm4, and in weak inversion each gm is proportional to its
tail current. Here gm2 and gm3 both run from vf, so sqrt(gm2 gm3) follows I_f to
the first power, and gm4 must follow I_f to the first power too. In the paper's
channel only part of the gyrator is set from the ladder, while *feedbackbias* and
*offset* are common to all filters. With one of gm2 and gm3 fixed, sqrt(gm2 gm3)
follows the ladder current to the power 0.5, and a power near 0.5 is what holds
Q. The paper gives 0.41 without a derivation. The 1.00
measured here is the same argument with both gyrator tails on the ladder.

The residue from 1 is at most 1.1% and changes sign between the corners. It
follows the small change of Q with frequency at a fixed 10:1 ratio (9.94 to
10.66 over the settings in the ac bench), which this study does not take apart.
