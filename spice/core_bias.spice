.subckt core_bias vdd iref vbias unit scale cascode vss

* reference input
* An npn diode takes iref instead of an hv NMOS diode, because the short hv NMOS mirror moved the unit current by about 10% between corners through channel-length modulation.
xinput iref iref vss vss npn13G2 Nx=1 ; pin sits near 0.8 V and sees a few fF
xsink sense iref vss vss npn13G2 Nx=2 ; twice iref for four sense units, 189 V Early voltage holds the ratio over corners

* pref loop
xsense sense pref vdd vdd sg13_hv_pmos w=36u l=0.5u ng=9 ; three sense units of the 50 uA load unit on pref, wide enough that pref stays 0.25 V above vss at ss, 1.4 V and -20 C
xshift follower pref vdd vdd sg13_hv_pmos w=12u l=0.5u ng=3 ; fourth sense unit, its current through xlevel lifts the follower base
xlevel follower sense vss rppd w=1u l=21.6u ; 5.6 kohm drops 0.27 V, so the sense drains sit near the 0.8 V drains of the loads
xfollower vdd follower pref vss npn13G2 Nx=4 ; pulls pref up, Nx 4 keeps its base current near 1 uA at 0.4 mA
xpulldown pref vss vss rppd w=1u l=4.3u ; 1.2 kohm discharges the 0.3 pF of pref gates within 0.35 ns and biases the follower
xhold vdd holdplate cap_cmim w=8u l=8u ; 100 fF dominant pole, on the follower base so that both sense paths integrate on it
xholdzero holdplate follower vss rppd w=0.5u l=5u ; 2.6 kohm zero under the hold pole damps the ring of pref after power-up, which swung vbias from 0.13 V high to 0.03 V low within 1.7 ns at ss and -20 C

* core replica
xfeed vbias pref vdd vdd sg13_hv_pmos w=180u l=0.5u ng=45 ; 15 load units give 0.75 mA, an eighth of a 6 mA core side
xreplica vbias vbias emitter vss npn13G2 Nx=1 ; 1 of the 8 stripes of a core side, at the core current density
xdegeneration emitter vss vss rsil w=1u l=30.4u ; 222 ohm, eight times the 27.7 ohm core emitter path at an eighth of its current, tracks its 20 ohm rsil
xbypass vbias vss cap_cmim w=8u l=8u ; 100 fF keeps base current spikes local

* vt cell
* The difference of two base-emitter voltages at a density ratio of 8 across rsil gives a cell current of VT ln 8 / R, so every unit mirrored from it moves the rsil exponent of vtoi by a fixed ratio of resistors.
xcella vb cellgate vdd vdd sg13_hv_pmos w=16u l=0.5u ng=4 ; four 8.3 uA units
xcellb cellgate cellgate vdd vdd sg13_hv_pmos w=16u l=0.5u ng=4 ; diode side, four units
xsmall vb vb vss vss npn13G2 Nx=1 ; density 8
xlarge cellgate vb cell vss npn13G2 Nx=8 ; density 1
xcell cell vss vss rsil w=0.5u l=115u ; 1.62 kohm carries about 34 uA with VT ln 8 across it

* cell start-up
* With no current in the cell, kick sits at vdd and xstart pulls the cell gate down, which feeds vb through xcella; once the cell runs, xwatch holds kick near 0.2 V and xstart is off.
xwatch kick vb vss vss npn13G2 Nx=1 ; carries the cell current
xkick vdd kick vss rppd w=0.5u l=69u ; 36 kohm drops more than 1.1 V at the cell current
xkickboot vdd kick cap_cmim w=6u l=6u ; 55 fF lifts kick with the supply edge, where the 36 kohm alone took about 0.4 ns
xstart cellgate kick vss vss sg13_hv_nmos w=8u l=0.5u ; pulls the cell gate down at power-up, twice the old width to start the cell at ss and -20 C within about 1 ns
* The cell has a second state with no current, in which the operating point can settle; 1 Mohm from vdd trickles 0.7 uA into vb, which removes that state and moves the cell current by about 1%.
xbleed vdd vb vss rppd w=0.5u l=1900u

* unit loop
* The unit gates of vtoi and band_dac hold about 0.6 pF, which the 34 uA of the cell would slew in tens of nanoseconds, so an npn follower drives them and a copy of xlarge with its emitter resistor sets their current, as the pref loop does for iref.
xunitsink unitsense vb unitcopy vss npn13G2 Nx=8 ; a copy of xlarge, so its emitter resistor holds the unit target near the cell current while vb overshoots at power-up
xunitcopy unitcopy vss vss rsil w=0.5u l=109u ; 1.54 kohm, 5% under the cell's 1.62 kohm, makes up for the copy's collector sitting 0.55 V higher than that of xlarge
xunitsense unitsense unit vdd vdd sg13_hv_pmos w=12u l=0.5u ng=3 ; three sense units
xunitshift unitfollower unit vdd vdd sg13_hv_pmos w=4u l=0.5u ; fourth unit, its current through xunitlevel lifts the follower base
xunitlevel unitfollower unitsense vss rppd w=0.5u l=80.5u ; 42 kohm drops about 0.35 V, which leaves the sense units 0.4 V of drain voltage at both supply ends
xunitfollower vdd unitfollower unit vss npn13G2 Nx=1
xunitpulldown unit vss vss rppd w=1u l=7.2u ; 2 kohm discharges the unit gates within about 1 ns and biases the follower
xunithold vdd unitfollower cap_cmim w=3.2u l=3.2u ; 16 fF dominant pole, small enough that the 42 kohm level settles with the cell

* scale loop
* A copy of the large device across rppd gives VT ln 8 / rppd, so the anchor of the exponent, and with it the tail current, follows absolute temperature; a follower drives the 0.5 pF of scale gates as in the unit loop.
xcopy scalesense vb copy vss npn13G2 Nx=8 ; same density as xlarge at tt
xscaled copy vss vss rppd w=1u l=5.97u ; 1.62 kohm of rppd
xscalesense scalesense scale vdd vdd sg13_hv_pmos w=12u l=0.5u ng=3 ; three sense units
xscaleshift scalefollower scale vdd vdd sg13_hv_pmos w=4u l=0.5u ; fourth unit through xscalelevel
xscalelevel scalefollower scalesense vss rppd w=0.5u l=80.5u ; 42 kohm
xscalefollower vdd scalefollower scale vss npn13G2 Nx=1
xscalepulldown scale vss vss rppd w=1u l=7.2u ; 2 kohm
xscalehold vdd scalefollower cap_cmim w=3.2u l=3.2u ; 16 fF, as in the unit loop

* cascode gate
* The law's current copies are cascoded from a gate a fixed drop under the unit gate, which leaves each copy about 0.3 V of drain voltage at every supply, so the supply does not enter their currents.
xcascodesink cascode vb cascodeemitter vss npn13G2 Nx=8 ; about 100 uA from vb, as the unit sink
xcascodeemitter cascodeemitter vss vss rsil w=1u l=38u ; 270 ohm
xcascodelevel unit cascode vss rppd w=1u l=11.5u ; 3 kohm

* cascode start-up
* The supply edge couples the cascode gate up to about 1 V through the gates it drives, and every cascoded copy is starved until the gate has come down through the level resistor, about 2 ns at ss and -20 C. A pulse on release pulls the gate down while the law starts. A low cascode gate only gives the copies more drain voltage, so the pulse may outlast the start.
xcascodestart cascode release vss vss sg13_hv_nmos w=16u l=0.5u ; wide enough to pull the gate to about 0.4 V within 0.5 ns at ss and -20 C against the level resistor
xreleaseboot vdd release cap_cmim w=8u l=8u ; 100 fF lifts release to about 1.1 V with the supply edge
xreleasebleed release vss vss rppd w=0.5u l=76.6u ; 40 kohm, a 4 ns decay, then holds xcascodestart off

* wire loads
* vbias runs about 100 um to the core centre tap, unit and scale about 300 um to the gates in vtoi and band_dac, all at 0.1 fF/um
cw1 vbias vss 10f
cw2 unit vss 30f
cw3 scale vss 30f
.ends
