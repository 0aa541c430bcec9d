.include colpitts.spice
.include tuning_pair.spice
.include coils.spice
.include vtoi.spice
.include band_dac.spice
.include core_bias.spice

.subckt bowsprit_lo vdd vss vtune band0 band1 band2 iref out
xbias vdd iref vbias unit scale cascode vss core_bias
xdac vdd band0 band1 band2 unit cascode ctl vss band_dac
xvtoi vdd vtune unit scale cascode ctl tail vss vtoi
xcore coll b1 b2 e1 e2 r1 r2 tap vbias dcb vss colpitts
xpair vdd s1 s2 bl1 bl2 pbias vss tuning_pair
xcoils b1 b2 tap s1 s2 tail e1 r1 e2 r2 bl1 bl2 pbias vdd coll dcb out coils
.ends bowsprit_lo
