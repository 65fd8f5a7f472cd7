ratio: centre frequency of every channel of array8 on its own bias cell and ladder
xdut vin vb out0 out1 out2 out3 out4 out5 out6 out7 vcm vdd vss trim_top trim_bottom array8

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 2.0
vin vin 0 dc 2.0 ac 1

* permitted load on every output
cload0 out0 vss 1p
cload1 out1 vss 1p
cload2 out2 vss 1p
cload3 out3 vss 1p
cload4 out4 vss 1p
cload5 out5 vss 1p
cload6 out6 vss 1p
cload7 out7 vss 1p
rload0 out0 vss 10meg
rload1 out1 vss 10meg
rload2 out2 vss 10meg
rload3 out3 vss 10meg
rload4 out4 vss 10meg
rload5 out5 vss 10meg
rload6 out6 vss 10meg
rload7 out7 vss 10meg

.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* gmin stepping from the start, past the extracted ladder's singular first step
option noopiter

* one grid holds every channel's peak and both of its -3 dB edges
ac dec 200 5k 400k
foreach k 0 1 2 3 4 5 6 7
  let mag$k = abs(v(out$k))
end
wrdata ratio_ac.txt mag0 mag1 mag2 mag3 mag4 mag5 mag6 mag7
.endc
.end
