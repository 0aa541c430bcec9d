bowsprit-lo tank_q: ring-down of the tank with the core unbiased against a fixed tail current
.include ../spice/bowsprit_lo.spice
.param tail_current=5m
xcore coll b1 b2 e1 e2 r1 r2 tap 0 dcb 0 colpitts
.include tank_fixture.spice

* kick
* 4 mA for 1 ps leaves about 0.15 V across the bases, small enough that the unbiased core junctions stay off
ikick b2 b1 pwl(0 0 10p 0 10.5p 4m 11p 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 15 digits print the short steps at source breakpoints as distinct times
set numdgt=15
save b1 b2
* tail currents in uA
foreach current 300 500 700 1000 2000 3000 4000 6000 8000 12000 16000 20000
  alterparam tail_current = {$current}u
  reset
  * operating point from power-up, set again after reset
  optran 0 0 0 10p 50n 0
  tran 0.1p 0.3n 0.02n 0.1p
  let vring = v(b1) - v(b2)
  wrdata ring_u{$current}.dat vring
  destroy all
end
.endc
.end
