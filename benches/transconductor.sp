transconductor: gm, 1% THD input and tail node of the ota against tail current
xrep vf vss replica
xdut inp inn out vf vdd vss ota

vdd vdd 0 {vdd}
vss vss 0 0
vbias bias 0 {vdd}
iset bias vf dc 100n

* differential input about vcm, output held at vcm
vcm cm 0 2.0
vdiff d 0 0
einp inp cm d 0 0.5
einn inn cm d 0 -0.5
vout out 0 2.0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach tag 1n 2n 5n 10n 20n 50n 100n 200n 300n
  alter iset dc = $tag
  op
  let ib = -i(vdd) - i(vout)
  let tail = v(xdut.tail)
  let vgate = v(vf)
  wrdata op_{$tag}.txt ib tail vgate
  dc vdiff -0.6 0.6 0.002
  wrdata sweep_{$tag}.txt i(vout)
end
.endc
.end
