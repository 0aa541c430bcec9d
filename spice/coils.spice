.subckt coils b1 b2 tap s1 s2 tail e1 r1 e2 r2 bl1 bl2 pbias vdd coll dcb out
* Every coil is an inductance with the series resistance for Q = 15 at its working frequency.
* Each winding is two halves about its centre tap, coupled by 0.5 between halves and 0.525 across
* windings, which gives the 1:1 transformer k = 0.7 between the whole windings.

* tank primary
* 297 pH across the bases, 3.81 ohm per half at 61.25 GHz
lp1 b1 np1 99p
rp1 np1 tap 3.81
lp2 tap np2 99p
rp2 np2 b2 3.81

* tuning secondary
* 400 pH across the pair emitters, 5.13 ohm per half at 61.25 GHz
ls1 s1 ns1 133.3p
rs1 ns1 tail 5.13
ls2 tail ns2 133.3p
rs2 ns2 s2 5.13

kp lp1 lp2 0.5
ks ls1 ls2 0.5
k11 lp1 ls1 0.525
k22 lp2 ls2 0.525
k12 lp1 ls2 0.525
k21 lp2 ls1 0.525

* emitter chokes
* 300 pH resonates the 150 fF C2 near 24 GHz, well below the fundamental
le1 e1 ne1 300p
rle1 ne1 r1 7.7
le2 e2 ne2 300p
rle2 ne2 r2 7.7

* pair base inductors
* 80 pH adds a negative real part to the emitter impedance, which raises the tuned tank Q
lb1 bl1 nb1 80p
rlb1 nb1 pbias 2.05
lb2 bl2 nb2 80p
rlb2 nb2 pbias 2.05

* collector choke
* 40 pH resonates most of the 60 fF on the joined collectors at 122.5 GHz, which raises the second-harmonic power by 3 dB over a 150 pH choke
lch vdd nch 40p
rch nch coll 2.05

* output line
* 20 pH stands for the short line from the collectors to the pad
lout dcb nout 20p
rout nout out 1.03
.ends coils
