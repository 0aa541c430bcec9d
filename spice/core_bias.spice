.subckt core_bias vdd iref vbias pref vss

* reference input
* An npn diode takes iref instead of an hv NMOS diode, because the short hv NMOS mirror moved the unit current by about 10% between corners through channel-length modulation.
xinput iref iref vss vss npn13G2 Nx=1 ; pin sits near 0.8 V and sees a few fF
xsink sense iref vss vss npn13G2 Nx=2 ; twice iref for four sense units, 189 V Early voltage holds the ratio over corners

* pref loop
xsense1 sense pref vdd vdd sg13_hv_pmos w=4u l=0.5u ; same geometry as the 50 uA load unit on pref
xsense2 sense pref vdd vdd sg13_hv_pmos w=4u l=0.5u ; sense unit
xsense3 sense pref vdd vdd sg13_hv_pmos w=4u l=0.5u ; sense unit
xshift follower pref vdd vdd sg13_hv_pmos w=4u l=0.5u ; fourth sense unit, its current through xlevel lifts the follower base
xlevel follower sense vss rppd w=1u l=21.6u ; 5.6 kohm drops 0.27 V, so the sense drains sit near the 0.8 V drains of the loads
xfollower vdd follower pref vss npn13G2 Nx=4 ; pulls pref up, Nx 4 keeps its base current near 2 uA at 1.7 mA
xpulldown pref vss vss rppd w=2u l=1.6u ; 240 ohm discharges pref from vdd within 0.3 ns and biases the follower
xhold vdd follower cap_cmim w=8u l=8u ; 100 fF dominant pole, on the follower base so that both sense paths integrate on it

* core replica
xfeed vbias pref vdd vdd sg13_hv_pmos w=120u l=0.5u ng=30 ; 30 load units give 1.5 mA, a quarter of a 6 mA core side
xreplica vbias vbias emitter vss npn13G2 Nx=2 ; 2 of the 8 stripes of a core side, at the core current density
xdegeneration emitter vss vss rsil w=2u l=30.4u ; 111 ohm, four times the 27.7 ohm core emitter path at a quarter of its current, tracks its 20 ohm rsil
xbypass vbias vss cap_cmim w=8u l=8u ; 100 fF keeps base current spikes local, the 1 pF at the tap does the rest


* wire loads
* vbias runs about 100 um to the core centre tap, pref about 300 um to the unit gates in vtoi and band_dac, both at 0.1 fF/um
cw1 vbias vss 10f
cw2 pref vss 30f
.ends
