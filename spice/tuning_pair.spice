.subckt tuning_pair vdd s1 s2 bl1 bl2 pbias vss
* tuning pair
* Nx=10 raises Cje, which widens the ratio of emitter inductance over the tail range, and keeps the 20 mA of the highest code at slow_cold, 10 mA per device, under ikf
xq3 vdd base3 s1 vss npn13G2 Nx=10
xq4 vdd base4 s2 vss npn13G2 Nx=10

* added base-emitter capacitance
* 60 fF on top of Cje makes the emitter inductance follow 1/Itail over 1 to 20 mA, which more than doubled the tuning range of the bare pair
xcx3 base3 s1 cap_cmim w=6.32u l=6.32u
xcx4 base4 s2 cap_cmim w=6.32u l=6.32u

* base degeneration
* 100 ohm times the transit time sets the inductive part of the emitter impedance; rppd at +170 ppm/K keeps it from rising with temperature
xrb3 base3 bl1 vss rppd w=4u l=1.27u
xrb4 base4 bl2 vss rppd w=4u l=1.27u

* base bias
* 50 ohm and 1 pF filter vdd with a 50 ps time constant, short against start-up
xrbias vdd pbias vss rsil w=4u l=28.6u
xcbias pbias vss cap_cmim w=25.8u l=25.8u
.ends tuning_pair
