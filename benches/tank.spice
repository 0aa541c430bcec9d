bowsprit-lo tank: output frequency, power and swing of the core, the tuning pair and the coils on a fixed tail current
.include ../spice/bowsprit_lo.spice
.param supply_start=1

* the tank on a fixed tail
* This bench serves the model's parameter runs only, so an ideal current stands where vtoi sits in the product.
* 3 pF stands for the drain and wiring of the vtoi sink.
.subckt fixed_tail vdd iref out
xbias vdd iref vbias unit scale cascode 0 core_bias
xcore coll b1 b2 e1 e2 r1 r2 tap vbias dcb 0 colpitts
xpair vdd s1 s2 bl1 bl2 pbias 0 tuning_pair
xcoils b1 b2 tap s1 s2 tail e1 r1 e2 r2 bl1 bl2 pbias vdd coll dcb out coils
itail_source tail 0 {tail_ua*1u}
ctail tail 0 3p
.ends fixed_tail
xdut vdd iref out fixed_tail
rload out 0 50

* supply and reference as in fixture.spice
vsupply vdd 0 {vdd}
iref_source vdd iref 100u
rref_source vdd iref 200k
.options method=gear reltol=1e-4
.include seed_burst.spice

.control
set num_threads=1
* operating point from power-up, as in the whole-circuit benches
optran 0 0 0 50p 50n 0
set wr_singlescale
set wr_vecnames
save xdut.b1 xdut.b2 out l.xdut.xcoils.ls1#branch l.xdut.xcoils.ls2#branch
* The step and window are those of band and tuning, so that both read the frequency with the same 0.2 ps offset.
tran 0.2p $record_stop $record_start 0.2p
let vbase = v(xdut.b1) - v(xdut.b2)
let vout = v(out)
let itail = l.xdut.xcoils.ls1#branch - l.xdut.xcoils.ls2#branch
* 15 digits print the short steps at source breakpoints as distinct times
set numdgt=15
wrdata tank.dat vbase vout itail
.endc
.end
