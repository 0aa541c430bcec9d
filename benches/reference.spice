bowsprit-lo reference: current kick into the VT cell of core_bias, loaded by band_dac and vtoi
.include ../spice/bowsprit_lo.spice
.param code=4 pin_high={vdd} pin_low=0
xbias vdd iref vbias unit scale cascode 0 core_bias
xdac vdd band0 band1 band2 unit cascode ctl 0 band_dac
xvtoi vdd vtune unit scale cascode ctl tail 0 vtoi

* supply, pins and reference
.include pins.spice
vsupply vdd 0 {vdd}
vtune_source vtune_level 0 0.7
iref_source vdd iref 100u
rref_source vdd iref 200k

* loads
* the secondary centre tap sits near 0.45 V and takes the tail current; the core centre tap draws its base current from vbias
vtail tail 0 0.45
rcore vbias 0 2k

* kick
* 20 uA for 50 ps into vb moves the cell by about a tenth of its operating charge
ikick 0 xbias.vb pwl(0 0 1n 0 1.01n 20u 1.05n 20u 1.06n 0)

.options method=gear reltol=1e-4
.control
set num_threads=1
* operating point from power-up
optran 0 0 0 10p 50n 0
set wr_singlescale
set wr_vecnames
save unit scale tail vtail#branch
tran 1p 20.5n 0.5n 10p
let itail = -vtail#branch
* 15 digits print the short steps at source breakpoints as distinct times
set numdgt=15
wrdata reference.dat unit scale itail
.endc
.end
