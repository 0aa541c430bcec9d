xdut vdd 0 vtune band0 band1 band2 iref out bowsprit_lo

* supply
* supply_start = 1 holds vdd from the operating point, 0 steps it from 0 with a 50 ps edge
vsupply vdd 0 pwl(0 {vdd*supply_start} 10p {vdd*supply_start} 60p {vdd})
rload out 0 50

.include pins.spice

* reference current
* a vdd-referred source with 200 kohm output resistance, stepped with the supply
iref_source vdd iref pwl(0 {100u*supply_start} 10p {100u*supply_start} 60p 100u)
rref_source vdd iref 200k

.options method=gear reltol=1e-4

* operating point
* Every bench finds its operating point with optran, a 50 ns power-up transient from zero, because gmin and source stepping fail on the self-biased cell in core_bias at some corners and codes. The whole-circuit benches step it by 50 ps, reference by 10 ps and pair by 1 ps.
