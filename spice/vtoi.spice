.subckt vtoi vdd vtune unit scale ctl tail vss
* attenuator
* 9 kohm over 3 kohm puts vtune 0.2 to 1.2 V at 0.05 to 0.3 V on the PMOS gates and presents 12 kohm
xupper vtune atten vss rppd w=0.5u l=17.3u
xlower atten vss vss rppd w=0.5u l=5.77u

* fine pair
* two sources of 20 cell units and 2.3 kohm between the sources move about 50 uA from one input to the other over the vtune range
xtaila sourcea unit vdd vdd sg13_hv_pmos w=80u l=0.5u ng=20
xtailb sourceb unit vdd vdd sg13_hv_pmos w=80u l=0.5u ng=20
xdegeneration sourcea sourceb vss rppd w=1u l=8.5u
* bulks at the sources avoid body effect, and the width keeps the sources low enough for the tail sources at 1.4 V
xinputa fine atten sourcea sourcea sg13_hv_pmos w=40u l=0.5u ng=8
xinputb vss vss sourceb sourceb sg13_hv_pmos w=40u l=0.5u ng=8

* fine current
* the input side falls as vtune rises, so twice its current is sunk from ctl; 0.45 um keeps the node fast
* The diode is four times wider than its current needs, because at 20 um its 0.6 V drain held the input device near the triode edge at low vtune, which made the fine current steepen by 1.5 times over the range.
xfinediode fine fine vss vss sg13_hv_nmos w=80u l=0.45u ng=16
xfinemirror ctl fine vss vss sg13_hv_nmos w=160u l=0.45u ng=32

* centring
* 16.5 cell units into ctl put the top of the highest code at tt near 13.4 mA, where DC power meets its limit, and leave the codes below it for the fast corners
xcentre ctl unit vdd vdd sg13_hv_pmos w=64u l=0.5u ng=16
xcentrehalf ctl unit vdd vdd sg13_hv_pmos w=2u l=0.5u ; half a unit

* temperature term
* Seven units of the rppd scale add an exponent of 446 ohm x 7 x 8.3 uA / VT, near 1, that follows rsil over rppd, +2900 ppm/K, and lifts the tail by about 30% more from -20 to 85 C than the VT-proportional anchor alone, which made the frequency fall by about 2% over that range at ss.
xtemperature ctl scale vdd vdd sg13_hv_pmos w=28u l=0.5u ng=7

* exponential converter
* The output is a quarter of the anchor current times exp(446 ohm x the net ctl current / VT). Every current into ctl but the vtune part and the temperature term is a cell unit of VT ln 8 / rsil, so its exponent is a ratio of resistors.
xreference anchor scale vdd vdd sg13_hv_pmos w=176u l=0.5u ng=44 ; 44 units of the scale diode, 360 uA at tt
xanchora anchor anchor vss vss npn13G2 Nx=4
xanchorb anchor anchor vss vss npn13G2 Nx=4
xspan ctl anchor vss rsil w=1u l=63u ; 446 ohm sets the exponent per unit of ctl current
xexponent sense ctl vss vss npn13G2 Nx=2

* offset
* A cell unit into sense is taken from the exponent's output, and a floor of 38 units at the tail gives half of it back, so above the floor the tail is the exponential less about 0.3 mA at tt. Its slope against vtune then follows the tail plus that offset, not the tail alone, which matches the tank, whose frequency moves about linearly with tail current below 2 mA and logarithmically above.
xoffset sense unit vdd vdd sg13_hv_pmos w=4u l=0.5u
* The floor keeps the pair conducting where the exponential falls below the unit, as at ff and -20 C with the lowest codes, because with no tail current the core does not oscillate.
xfloorfeed floor unit vdd vdd sg13_hv_pmos w=16u l=0.5u ng=4 ; four units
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
