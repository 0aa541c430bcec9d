.subckt vtoi vdd vtune unit scale cascode ctl tail vss
* attenuator
* 9 kohm over 3 kohm puts vtune of 0.2 to 1.2 V at 0.05 to 0.3 V on the PMOS gates and presents 12 kohm
xupper vtune atten vss rppd w=0.5u l=17.3u
xlower atten vss vss rppd w=0.5u l=5.77u

* fine pair
* One source of 24 cell units feeds both inputs through 1.15 kohm each, and ctl takes the difference of the two input currents, so the source's own current, which follows the supply, cancels at ctl.
xtail common unit vdd vdd sg13_hv_pmos w=96u l=0.5u ng=24
xdegenerationa common sourcea vss rppd w=1u l=3.7u
xdegenerationb common sourceb vss rppd w=1u l=3.7u
* bulks at the sources avoid body effect, and the width keeps the sources low enough for the tail source at 1.4 V
xinputa fine atten sourcea sourcea sg13_hv_pmos w=120u l=0.5u ng=24
xinputb ctl vss sourceb sourceb sg13_hv_pmos w=120u l=0.5u ng=24

* fine current
* the input side falls as vtune rises and is sunk from ctl, while the other side flows into ctl, so ctl gets the difference
xfinediode fine fine vss vss sg13_hv_nmos w=80u l=0.45u ng=16
xfinemirror ctl fine vss vss sg13_hv_nmos w=80u l=0.45u ng=16

* centring
* 21 cell units are sunk from ctl through an NMOS mirror, whose drains sit at ground-referred levels, so the sink does not follow the supply
xcentrefeed centrecascode unit vdd vdd sg13_hv_pmos w=16u l=0.5u ng=4 ; four units
xcentrefeedcascode centre cascode centrecascode vdd sg13_hv_pmos w=16u l=0.5u ng=4
xcentrediode centre centre vss vss sg13_hv_nmos w=8u l=0.45u ng=4
xcentresink ctl centre vss vss sg13_hv_nmos w=42u l=0.45u ng=21

* temperature term
* Seven units of the rppd scale add an exponent of 446 ohm x 7 x 8.3 uA / VT, near 1, that follows rsil over rppd, +2900 ppm/K, and lifts the tail by about 30% more from -20 to 85 C than the VT-proportional anchor alone, which made the frequency fall by about 2% over that range at ss.
xtemperature temperaturecascode scale vdd vdd sg13_hv_pmos w=28u l=0.5u ng=7
xtemperaturecascode ctl cascode temperaturecascode vdd sg13_hv_pmos w=28u l=0.5u ng=7

* exponential converter
* The output is a quarter of the anchor current times exp(446 ohm x the net ctl current / VT). Every current into ctl but the vtune part and the temperature term is a cell unit of VT ln 8 / rsil, so its exponent is a ratio of resistors.
xreference referencecascode scale vdd vdd sg13_hv_pmos w=192u l=0.5u ng=48 ; 48 units of the scale diode, 390 uA at tt
xreferencecascode anchor cascode referencecascode vdd sg13_hv_pmos w=96u l=0.5u ng=24
xanchora anchor anchor vss vss npn13G2 Nx=4
xanchorb anchor anchor vss vss npn13G2 Nx=4
xspan ctl anchor vss rsil w=1u l=63u ; 446 ohm sets the exponent per unit of ctl current
xexponent sense ctl vss vss npn13G2 Nx=2

* offset
* A cell unit into sense is taken from the exponent's output, and a floor of 38 units at the tail gives half of it back, so above the floor the tail is the exponential less about 0.3 mA at tt. Its slope against vtune then follows the tail plus that offset, not the tail alone, which matches the tank, whose frequency moves about linearly with tail current below 2 mA and logarithmically above.
xoffset offsetcascode unit vdd vdd sg13_hv_pmos w=4u l=0.5u
xoffsetcascode sense cascode offsetcascode vdd sg13_hv_pmos w=4u l=0.5u
* The floor keeps the pair conducting where the exponential falls below the unit, as at ff and -20 C with the lowest codes, because with no tail current the core does not oscillate.
xfloorfeed floorcascode unit vdd vdd sg13_hv_pmos w=16u l=0.5u ng=4 ; four units
xfloorfeedcascode floor cascode floorcascode vdd sg13_hv_pmos w=16u l=0.5u ng=4
xfloordiode floor floor vss vss sg13_hv_nmos w=8u l=0.45u ng=2
xfloorsink tail floor vss vss sg13_hv_nmos w=76u l=0.45u ng=19 ; 9.5 times the diode, 38 units

* replica loop
xreplica replica gate vss vss sg13_hv_nmos w=30u l=0.45u ng=3 ; 1/75 of the tail sink, same 10 um finger
xsense_diode replica replica vdd vdd sg13_hv_pmos w=20u l=0.4u ng=2 ; its drop lets replica follow the tail node at tt
xsense_copy sense replica vdd vdd sg13_hv_pmos w=20u l=0.4u ng=2 ; matches xsense_diode
* The gate buffer runs with self-heating off, because its 5 K rise inside the loop stopped the operating point from converging at fast_cold with a high code, and the loop takes out its Vbe either way.
xshunt gate sense vss vss npn13G2 Nx=4 selft=0 ; gate buffer, about 0.3 mA per Nx at tt
xr_pullup vdd gate vss rppd w=6u l=9.2u ; 400 ohm, about 1.8 mA of standing current at tt, charges the sink gate at power-up within the 2 ns start-up
xc_miller sense miller cap_cmim w=10u l=10u ; splits the poles at sense and gate
xr_zero miller gate vss rppd w=1u l=8u ; 2 kohm, moves the Miller zero into the left half plane

* tail sink
xtail_sink tail gate vss vss sg13_hv_nmos w=2250u l=0.45u ng=225 ; saturated at 16 mA with 0.2 V of Vds at slow_cold

* wire loads
* the tail runs about 100 um of 5 um metal to the secondary centre tap at 0.2 fF/um, the sink gate bus about 200 um at 0.1 fF/um
cw1 tail vss 20f
cw2 gate vss 20f
.ends vtoi
