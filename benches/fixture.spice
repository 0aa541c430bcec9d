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

* start-up seed
* A gaussian current of 2.2 uA per 1 ps step, drawn from the simulator's fixed seed, gives 0.15 mV rms across the bases of the unbiased tank, its kT/C noise.
* It runs all the time, so growth starts from the noise floor whenever the core reaches gain.
* seed_scale is 1 in every bench, and the recorded seed runs set 0.1 and 10.
iseed xdut.b2 xdut.b1 trrandom(2 1p 0 {2.2u*seed_scale} 0)

.options method=gear reltol=1e-4

* operating point
* Every bench finds its operating point with optran 0 0 0 10p 50n 0, a 50 ns power-up transient from zero, because gmin and source stepping fail on the self-biased cell in core_bias at some corners and codes.
