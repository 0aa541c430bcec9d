bowsprit-lo tail_table: output frequency, power and pair currents against a fixed tail current
.include ../spice/bowsprit_lo.spice
.param tail_current=5m
xcore coll b1 b2 e1 e2 r1 r2 tap vbias dcb 0 colpitts
.include tank_fixture.spice

* start-up seed
* 12 uA for 1 ps moves 6 aC across the bases, which sets the tank's kT/C noise of 0.15 mV differential
iseed b2 b1 pwl(0 0 0.5p 12u 1p 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 15 digits print the short steps at source breakpoints as distinct times
set numdgt=15
* tail currents in uA
foreach current 300 500 700 1000 2000 3000 4000 6000 8000 12000 16000 20000
  alterparam tail_current = {$current}u
  reset
  * operating point from power-up, set again after reset
  optran 0 0 0 10p 50n 0
  * Device currents are saved after optran, because saved ahead of reset and optran they keep their operating-point value for the whole run.
  save b1 b2 out @q.xpair.xq3.qnpn13g2[ie] @q.xpair.xq4.qnpn13g2[ie] @q.xpair.xq3.qnpn13g2[ic] @q.xpair.xq4.qnpn13g2[ic]
  tran 0.1p 3n 1.5n 0.1p
  let vbase = v(b1) - v(b2)
  let vout = v(out)
  let iemitter3 = @q.xpair.xq3.qnpn13g2[ie]
  let iemitter4 = @q.xpair.xq4.qnpn13g2[ie]
  let icollector3 = @q.xpair.xq3.qnpn13g2[ic]
  let icollector4 = @q.xpair.xq4.qnpn13g2[ic]
  wrdata tail_u{$current}.dat vbase vout iemitter3 iemitter4 icollector3 icollector4
  destroy all
end
.endc
.end
