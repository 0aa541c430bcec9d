bowsprit-lo spread: output frequency with the tail held at the typical design-centre current
.include ../spice/bowsprit_lo.spice
* 4 mA is the tail current at band code 4 and vtune 0.6 V at tt
.param tail_current=4m
xcore coll b1 b2 e1 e2 r1 r2 tap vbias dcb 0 colpitts
.include tank_fixture.spice

* start-up seed
* 12 uA for 1 ps moves 6 aC across the bases, which sets the tank's kT/C noise of 0.15 mV differential
iseed b2 b1 pwl(0 0 0.5p 12u 1p 0)

.control
set num_threads=1
* operating point from power-up
optran 0 0 0 10p 50n 0
set wr_singlescale
set wr_vecnames
* 15 digits print the short steps at source breakpoints as distinct times
set numdgt=15
save b1 b2 out
tran 0.1p 3n 1.5n 0.1p
let vbase = v(b1) - v(b2)
let vout = v(out)
wrdata tran.dat vbase vout
.endc
.end
