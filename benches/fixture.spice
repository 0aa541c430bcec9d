xdut vdd 0 vtune band0 band1 band2 iref out bowsprit_lo

* band code bits
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4)}

* supply
* supply_start = 1 holds vdd from the operating point, 0 steps it from 0 with a 50 ps edge
vsupply vdd 0 pwl(0 {vdd*supply_start} 10p {vdd*supply_start} 60p {vdd})
rload out 0 50

* vtune through 1 kohm from vtune_drive, which each bench drives
rtune vtune_drive vtune 1k

* band pins through 1 kohm
vband0 band0_drive 0 {vdd*bit0}
vband1 band1_drive 0 {vdd*bit1}
vband2 band2_drive 0 {vdd*bit2}
rband0 band0_drive band0 1k
rband1 band1_drive band1 1k
rband2 band2_drive band2 1k

* reference current
* a vdd-referred source with 200 kohm output resistance, stepped with the supply
iref_source vdd iref pwl(0 {100u*supply_start} 10p {100u*supply_start} 60p 100u)
rref_source vdd iref 200k

* start-up seed
* A gaussian current of 2.2 uA per 1 ps step, drawn from the simulator's fixed seed, gives 0.15 mV rms across the bases of the unbiased tank, its kT/C noise.
* It runs all the time, so growth starts from the noise floor whenever the core reaches gain.
iseed xdut.b2 xdut.b1 trrandom(2 1p 0 2.2u 0)

.options method=gear reltol=1e-4
