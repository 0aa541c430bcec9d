.subckt band_dac vdd band0 band1 band2 unit cascode ctl vss
* pin buffers
* two inverters from vdd per pin give rail-to-rail steering gates of both senses from pins as low as 1.08 V
xinput0n low0 band0 vss vss sg13_hv_nmos w=1u l=0.45u
xinput0p low0 band0 vdd vdd sg13_hv_pmos w=0.5u l=1u
xoutput0n high0 low0 vss vss sg13_hv_nmos w=1u l=0.45u
xoutput0p high0 low0 vdd vdd sg13_hv_pmos w=2u l=0.45u
xinput1n low1 band1 vss vss sg13_hv_nmos w=1u l=0.45u
xinput1p low1 band1 vdd vdd sg13_hv_pmos w=0.5u l=1u
xoutput1n high1 low1 vss vss sg13_hv_nmos w=1u l=0.45u
xoutput1p high1 low1 vdd vdd sg13_hv_pmos w=2u l=0.45u
xinput2n low2 band2 vss vss sg13_hv_nmos w=1u l=0.45u
xinput2p low2 band2 vdd vdd sg13_hv_pmos w=0.5u l=1u
xoutput2n high2 low2 vss vss sg13_hv_nmos w=1u l=0.45u
xoutput2p high2 low2 vdd vdd sg13_hv_pmos w=2u l=0.45u

* cascode drivers
* the on switch of each leg is its cascode, so its gate goes down to the cascode gate and not to vss
xcascode0n on0 high0 cascode vss sg13_hv_nmos w=1u l=0.45u
xcascode0p on0 high0 vdd vdd sg13_hv_pmos w=1u l=0.45u
xcascode1n on1 high1 cascode vss sg13_hv_nmos w=1u l=0.45u
xcascode1p on1 high1 vdd vdd sg13_hv_pmos w=1u l=0.45u
xcascode2n on2 high2 cascode vss sg13_hv_nmos w=1u l=0.45u
xcascode2p on2 high2 vdd vdd sg13_hv_pmos w=1u l=0.45u

* legs
* each leg is 0.8 of an 8.3 uA cell unit, so one code step moves the exponent by 0.8 x 446 ohm x ln 8 / (4 x 1.62 kohm), about 0.11 at every corner and temperature, which holds the steps under 1.5% where S is largest (ff_slow_passives)
xleg0 leg0 unit vdd vdd sg13_hv_pmos w=3.2u l=0.5u
xleg1 leg1 unit vdd vdd sg13_hv_pmos w=6.4u l=0.5u ng=2 ; two legs of leg0
xleg2 leg2 unit vdd vdd sg13_hv_pmos w=12.8u l=0.5u ng=4 ; four legs of leg0

* steering
* each leg runs all the time and is steered into ctl or to ground, so a code change moves no source node
xon0 ctl on0 leg0 vdd sg13_hv_pmos w=2u l=0.45u
xoff0 vss high0 leg0 vdd sg13_hv_pmos w=2u l=0.45u
xon1 ctl on1 leg1 vdd sg13_hv_pmos w=4u l=0.45u
xoff1 vss high1 leg1 vdd sg13_hv_pmos w=4u l=0.45u
xon2 ctl on2 leg2 vdd sg13_hv_pmos w=8u l=0.45u
xoff2 vss high2 leg2 vdd sg13_hv_pmos w=8u l=0.45u

* wire loads
* ctl runs about 100 um from the legs to vtoi at 0.1 fF/um
cw1 ctl vss 10f
.ends band_dac
