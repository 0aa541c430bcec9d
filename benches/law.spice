bowsprit-lo law: tail current that core_bias, band_dac and vtoi set against vtune at one band code, loaded by the core, the tuning pair and the coils at DC
.include ../spice/bowsprit_lo.spice
.param pin_high={vdd} pin_low=0

* blocks as in bowsprit_lo, with a sense source in the tail
xbias vdd iref vbias unit scale cascode 0 core_bias
xdac vdd band0 band1 band2 unit cascode ctl 0 band_dac
xvtoi vdd vtune unit scale cascode ctl sink 0 vtoi
vsense tail sink 0
xcore coll b1 b2 e1 e2 r1 r2 tap vbias dcb 0 colpitts
xpair vdd s1 s2 bl1 bl2 pbias 0 tuning_pair
xcoils b1 b2 tap s1 s2 tail e1 r1 e2 r2 bl1 bl2 pbias vdd coll dcb out coils
rload out 0 50

* supply, pins and reference as in fixture.spice
.include pins.spice
vsupply vdd 0 {vdd}
vtune_source vtune_level 0 0
iref_source vdd iref 100u
rref_source vdd iref 200k
.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The sweep starts at 0 V, from where the 50 ps power-up finds the operating point, and follows it point by point.
* The circuit is reset before the sweep, because a sweep straight after optran held the coils at their transient state, which broke Ohm's law in the secondary and read the tail 2.4% low at tt.
optran 0 0 0 50p 50n 0
reset
dc vtune_source 0 $tune_stop $tune_step
let itail = i(vsense)
let vtail = v(tail)
set numdgt=9
wrdata law.dat itail vtail
.endc
.end
