* core bias, tuning pair and coils with the tail held by an ideal current
* this fixture serves characterisation runs only, so the ideal tail source stands where vtoi sits in the product
xbias vdd iref vbias unit scale cascode 0 core_bias
xpair vdd s1 s2 bl1 bl2 pbias 0 tuning_pair
xcoils b1 b2 tap s1 s2 tail e1 r1 e2 r2 bl1 bl2 pbias vdd coll dcb out coils
rload out 0 50
vsupply vdd 0 {vdd}
iref_source vdd iref 100u
rref_source vdd iref 200k

* tail
* 3 pF stands for the sink drain and wiring of vtoi
itail_source tail 0 {tail_current}
ctail tail 0 3p
.options method=gear reltol=1e-4
* Benches with this fixture find their operating point with optran, as in fixture.spice.
