bowsprit-lo bad_inputs: the tran deck with one input outside its operating range, run by tools/bad_inputs.py
.include ../spice/bowsprit_lo.spice
.param supply_start=1
.include fixture.spice
.include seed_burst.spice
vtune_source vtune_level 0 {tune_mv/1000}

* reference current change
* A second source beside the fixture's moves iref by iref_change_ua, so the fixture's source and its 200 kohm stay as every bench has them.
iref_change vdd iref {iref_change_ua*1e-6}

.control
set num_threads=1
* band2 drive, in the case that holds it half-way
if $?band2_v
  alter vband2 dc = $band2_v
end
* operating point from power-up
optran 0 0 0 50p 50n 0
save xdut.b1 xdut.b2 xdut.e1 xdut.e2 xdut.coll out xdut.s1 xdut.s2 xdut.xpair.base3 xdut.xpair.base4 @q.xdut.xcore.xq1a.qnpn13g2[ic]
* base currents of the core devices, which post.py tran reads
save @q.xdut.xcore.xq1a.qnpn13g2[ib] @q.xdut.xcore.xq1b.qnpn13g2[ib] @q.xdut.xcore.xq2a.qnpn13g2[ib] @q.xdut.xcore.xq2b.qnpn13g2[ib]
tran 0.1p $record_stop $record_start 0.1p
let vbase = v(xdut.b1) - v(xdut.b2)
let vout = v(out)
let ibase_q1a = @q.xdut.xcore.xq1a.qnpn13g2[ib]
let ibase_q1b = @q.xdut.xcore.xq1b.qnpn13g2[ib]
let ibase_q2a = @q.xdut.xcore.xq2a.qnpn13g2[ib]
let ibase_q2b = @q.xdut.xcore.xq2b.qnpn13g2[ib]
set wr_singlescale
set wr_vecnames
* 15 digits print the short steps at source breakpoints as distinct times
set numdgt=15
wrdata tran.dat vbase vout ibase_q1a ibase_q1b ibase_q2a ibase_q2b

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
