bowsprit-lo tran: whole circuit at band code 4 and vtune 0.7 V
.include ../spice/bowsprit_lo.spice
.param code=4 supply_start=1
.include fixture.spice
vtune_source vtune_drive 0 0.7

.control
set num_threads=1
* operating point from power-up
optran 0 0 0 10p 50n 0
save xdut.b1 xdut.b2 xdut.e1 xdut.e2 xdut.coll out xdut.s1 xdut.s2 xdut.xpair.base3 xdut.xpair.base4 @q.xdut.xcore.xq1a.qnpn13g2[ic]
* readings start at 1.5 ns, after growth from the seed and bias settling
tran 0.1p 4n 1.5n 0.1p
let vbase = v(xdut.b1) - v(xdut.b2)
let vout = v(out)
set wr_singlescale
set wr_vecnames
wrdata tran.dat vbase vout

* device stress
let vce1 = v(xdut.coll) - v(xdut.e1)
let vce2 = v(xdut.coll) - v(xdut.e2)
let vreverse1 = v(xdut.e1) - v(xdut.b1)
let vreverse2 = v(xdut.e2) - v(xdut.b2)
let vreverse3 = v(xdut.s1) - v(xdut.xpair.base3)
let vreverse4 = v(xdut.s2) - v(xdut.xpair.base4)
meas tran vce1_max max vce1
meas tran vce2_max max vce2
meas tran vreverse1_max max vreverse1
meas tran vreverse2_max max vreverse2
meas tran vreverse3_max max vreverse3
meas tran vreverse4_max max vreverse4
meas tran collector_peak max @q.xdut.xcore.xq1a.qnpn13g2[ic]
let vce_peak_v = vce1_max
if vce2_max > vce_peak_v
  let vce_peak_v = vce2_max
end
let vbe_reverse_v = vreverse1_max
if vreverse2_max > vbe_reverse_v
  let vbe_reverse_v = vreverse2_max
end
if vreverse3_max > vbe_reverse_v
  let vbe_reverse_v = vreverse3_max
end
if vreverse4_max > vbe_reverse_v
  let vbe_reverse_v = vreverse4_max
end
* four emitter stripes per Nx=4 device
let stripe_peak_ma = collector_peak / 4 * 1000
echo "vce_peak_v = $&vce_peak_v"
echo "vbe_reverse_v = $&vbe_reverse_v"
echo "stripe_peak_ma = $&stripe_peak_ma"
.endc
.end
