bowsprit-lo startup: supply and reference stepped from 0 at the corner's recorded band code, one run of tools/workers.py
.include ../spice/bowsprit_lo.spice
.param supply_start=0 kick_time=0.6n
.include fixture.spice

* start-up seed
* A gaussian current of 2.2 uA per 1 ps step gives 0.15 mV rms across the bases of the unbiased tank, its kT/C noise.
* It runs all the time from a fixed record, so growth starts from the noise floor whenever the core reaches gain.
* The record is the pwl function of a B source, because a trrandom source sets a breakpoint at each of its steps, after which the runs at fast_hot stopped near 0.6 ns with a time step too small in the VT cell's npn13G2 unless the step was held to 0.05 ps.
* seed_scale is 1 here, and the recorded seed runs set 0.1 and 10.
.include seed_noise.spice
vtune_source vtune_level 0 {tune_mv/1000}

* common-mode kick
* 10 mA for 1 ps into each base at 0.6 ns, once the core is biased, lifts both by about 0.1 V in phase, against which the differential mode must still win
ikick1 0 xdut.b1 pwl(0 0 {kick_time} 0 {kick_time+0.5p} {10m*common_kick} {kick_time+1p} 0)
ikick2 0 xdut.b2 pwl(0 0 {kick_time} 0 {kick_time+0.5p} {10m*common_kick} {kick_time+1p} 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd out xdut.b1 xdut.b2 xdut.vbias xdut.xbias.pref xdut.unit xdut.scale xdut.xvtoi.gate
* With the pwl seed every start-up run at tt, slow_cold and fast_hot, at -20 and 85 C, runs through at a step held to 0.2 ps.
tran 0.2p $record_stop 0 0.2p uic
let vout = v(out)
let vb1 = v(xdut.b1)
let vb2 = v(xdut.b2)
let vbias = v(xdut.vbias)
let pref = v(xdut.xbias.pref)
let unit = v(xdut.unit)
let scale = v(xdut.scale)
let tail_gate = v(xdut.xvtoi.gate)
* 15 digits print the short steps at source breakpoints as distinct times
set numdgt=15
wrdata startup.dat vdd vout vb1 vb2 vbias pref unit scale tail_gate
.endc
.end
