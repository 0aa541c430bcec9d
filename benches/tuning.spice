bowsprit-lo tuning: one vtune point of the recorded band code, run for 0.2 to 1.2 V in 0.1 V steps by tools/workers.py
.include ../spice/bowsprit_lo.spice
.include ../records/band_code.spice
* the corners differ in supply, so vdd selects the recorded code of the corner being run
.param code = {vdd < 1.45 ? code_slow_cold : (vdd > 1.55 ? code_fast_hot : code_tt)}
.param tune_mv=200 supply_start=1
.include fixture.spice
vtune_source vtune_drive 0 {tune_mv/1000}

.control
set num_threads=1
* operating point from power-up
optran 0 0 0 10p 50n 0
set wr_singlescale
set wr_vecnames
save xdut.b1 xdut.b2 out l.xdut.xcoils.ls1#branch l.xdut.xcoils.ls2#branch
* The point starts from its own operating point, and the tail node holds within 0.1% from 2.5 ns, so the reading window is 2.5 to 2.75 ns.
tran 0.1p 2.75n 2.2n 0.1p
let vbase = v(xdut.b1) - v(xdut.b2)
let vout = v(out)
let itail = l.xdut.xcoils.ls1#branch - l.xdut.xcoils.ls2#branch
wrdata tuning_v.dat vbase vout itail
.endc
.end
