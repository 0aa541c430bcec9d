bowsprit-lo tail_table: output frequency and power against a fixed tail current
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
save b1 b2 out
foreach current 1 2 3 4 6 8 12 16 20
  alterparam tail_current = {$current}m
  reset
  * operating point from power-up, set again after reset
  optran 0 0 0 10p 50n 0
  tran 0.1p 3n 1.5n 0.1p
  let vbase = v(b1) - v(b2)
  let vout = v(out)
  wrdata tail_i{$current}.dat vbase vout
  destroy all
end
.endc
.end
