bowsprit-lo tuning: the recorded band code at vtune 0.2 to 1.2 V in 0.1 V steps
.include ../spice/bowsprit_lo.spice
.include ../records/band_code.spice
* the corners differ in supply, so vdd selects the recorded code of the corner being run
.param code = {vdd < 1.45 ? code_slow_cold : (vdd > 1.55 ? code_fast_hot : code_tt)}
.param supply_start=1 seed_time=0
.include fixture.spice

* vtune plateaus
* 1.5 ns for growth at the first point, then 1 ns per point, each with a 50 ps edge
vtune_source vtune_drive 0 pwl(0 0.2 1.5n 0.2 1.55n 0.3 2.5n 0.3 2.55n 0.4 3.5n 0.4 3.55n 0.5 4.5n 0.5 4.55n 0.6 5.5n 0.6 5.55n 0.7 6.5n 0.7 6.55n 0.8 7.5n 0.8 7.55n 0.9 8.5n 0.9 8.55n 1.0 9.5n 1.0 9.55n 1.1 10.5n 1.1 10.55n 1.2 11.5n 1.2)

.control
set num_threads=1
save xdut.b1 xdut.b2 out vtune_drive @q.xdut.xpair.xq3.qnpn13g2[ie] @q.xdut.xpair.xq4.qnpn13g2[ie]
tran 0.1p 11.5n 1n 0.1p
let vbase = v(xdut.b1) - v(xdut.b2)
let vout = v(out)
let vtune = v(vtune_drive)
let itail = -(@q.xdut.xpair.xq3.qnpn13g2[ie] + @q.xdut.xpair.xq4.qnpn13g2[ie])
set wr_singlescale
set wr_vecnames
wrdata tuning.dat vbase vout itail vtune
.endc
.end
