bowsprit-lo colpitts_balance: capacitance seen at each base of the biased core at 61.25 GHz
.include ../spice/colpitts.spice

* core biased as in bowsprit_lo
xdut coll b1 b2 e1 e2 r1 r2 tap vbias dcb 0 colpitts
vsupply vdd 0 {vdd}
vbias_source vbias 0 1.15
rcollector vdd coll 2.05
rload dcb 0 50

* emitter chokes
le1 e1 ne1 300p
rle1 ne1 r1 7.7
le2 e2 ne2 300p
rle2 ne2 r2 7.7

* base feeds
* 100 nH from the centre tap carries the base current and is 38 kohm at 61.25 GHz, so it leaves the base capacitance unloaded
lfeed1 tap b1 100n
lfeed2 tap b2 100n

* test currents
ib1 0 b1 dc 0 ac 1
ib2 0 b2 dc 0 ac 0

.control
set num_threads=1
op
if vecmax(abs(i(vsupply))) < 5m
  echo "colpitts_balance: the core draws no collector current"
  quit 1
end
ac lin 1 61.25g 61.25g
let base1_ff = 1e15 * imag(1 / v(b1)) / (2 * pi * 61.25e9)
set first = $curplot
alter @ib1[acmag] = 0
alter @ib2[acmag] = 1
ac lin 1 61.25g 61.25g
let base2_ff = 1e15 * imag(1 / v(b2)) / (2 * pi * 61.25e9)
let base1_ff = {$first}.base1_ff
if base1_ff < 10 or base2_ff < 10
  echo "colpitts_balance: no base capacitance found"
  quit 1
end
let base_imbalance_pct = 100 * abs(base1_ff - base2_ff) / ((base1_ff + base2_ff) / 2)
echo "base1_ff = $&base1_ff"
echo "base2_ff = $&base2_ff"
echo "base_imbalance_pct = $&base_imbalance_pct"
.endc
.end
