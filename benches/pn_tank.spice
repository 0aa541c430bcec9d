bowsprit-lo pn_tank: impedance across the bases and ring-down of the tank with the core unbiased, at the operating tail current of tools/pn.py
.include ../spice/bowsprit_lo.spice
xcore coll b1 b2 e1 e2 r1 r2 tap 0 dcb 0 colpitts
.include tank_fixture.spice

* impedance probe
iprobe b2 b1 dc 0 ac 1

* kick
* 4 mA for 1 ps leaves about 0.15 V across the bases, small enough that the unbiased core junctions stay off
ikick b2 b1 pwl(0 0 10p 0 10.5p 4m 11p 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 15 digits print the short steps at source breakpoints as distinct times
set numdgt=15
* The operating point is the plain DC solution and not optran's as in the other benches, because after optran ngspice linearises npn13G2 wrongly and ac and noise results follow the optran step.
save b1 b2
ac lin 281 30g 100g
let zreal = real(v(b1) - v(b2))
let zimag = imag(v(b1) - v(b2))
wrdata pn_tank_ac.dat zreal zimag
tran 0.1p 0.3n 0.02n 0.1p
let vring = v(b1) - v(b2)
wrdata pn_tank_ring.dat vring
.endc
.end
