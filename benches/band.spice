bowsprit-lo band: one band code at one vtune level, run for every code at 0.2, 0.7 and 1.2 V by tools/workers.py
.include ../spice/bowsprit_lo.spice
.param supply_start=1
.include fixture.spice
.include seed_burst.spice
vtune_source vtune_level 0 {tune_mv/1000}

.control
set num_threads=1
* operating point from power-up
optran 0 0 0 50p 50n 0
set wr_singlescale
set wr_vecnames
save xdut.b1 xdut.b2 out l.xdut.xcoils.ls1#branch l.xdut.xcoils.ls2#branch
* The point starts from its own operating point, so the control law has settled before the seed grows.
* The tail node follows the core's self-heating after the oscillation starts, and holds within 0.1% from the start of the reading window.
* The step is held to 0.2 ps, which reads the frequency 0.09% lower than 0.1 ps does and takes half the CPU time.
tran 0.2p $record_stop $record_start 0.2p
let vbase = v(xdut.b1) - v(xdut.b2)
let vout = v(out)
* the tail current is the DC current of the secondary halves into the centre tap
let itail = l.xdut.xcoils.ls1#branch - l.xdut.xcoils.ls2#branch
* 15 digits print the short steps at source breakpoints as distinct times
set numdgt=15
wrdata band.dat vbase vout itail
.endc
.end
