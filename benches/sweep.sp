sweep: envelope peaks of array4 under a downward hyperbolic sweep from 100 kHz to 4 kHz
* the period grows linearly, T(t) = period_start + rate t, so the phase is (2 pi / rate) ln(1 + rate t / period_start)
.param period_start = 10u period_stop = 250u amplitude = 20m step = 0.25u
.param duration = 2m
.param rate = {(period_stop - period_start) / duration}
.csparam period_start = period_start
.csparam rate = rate
.csparam duration = duration
.csparam step = step

xdut vin vb out0 out1 out2 out3 vcm vdd vss trim_top trim_bottom array4

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 2.0

* the ac source carries the .ac drive, the sweep carries the transient
vac vin sweep dc 0 ac 1
bsweep sweep 0 v = v(vcm) + amplitude * sin(2 * pi / rate * ln(1 + rate * time / period_start))

* permitted load on every output
cload0 out0 vss 1p
cload1 out1 vss 1p
cload2 out2 vss 1p
cload3 out3 vss 1p
rload0 out0 vss 10meg
rload1 out1 vss 10meg
rload2 out2 vss 10meg
rload3 out3 vss 10meg

.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* gmin stepping from the start, past the extracted ladder's singular first step
option noopiter

* centre frequencies
ac dec 200 5k 400k
let mag0 = abs(v(out0))
let mag1 = abs(v(out1))
let mag2 = abs(v(out2))
let mag3 = abs(v(out3))
wrdata sweep_ac.txt mag0 mag1 mag2 mag3

* sweep, on a uniform grid of one step
tran $&step $&duration 0 $&step
linearize v(vin) v(out0) v(out1) v(out2) v(out3)
let fsweep = 1 / (period_start + rate * time)
wrdata sweep_tran.txt v(vin) v(out0) v(out1) v(out2) v(out3) fsweep
.endc
.end
