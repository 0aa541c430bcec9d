.subckt colpitts coll b1 b2 e1 e2 r1 r2 tap vbias dcb vss
* side 1
* two Nx=4 devices per side, the least emitter area that keeps the peak under 3 mA per stripe, because every stripe adds Cbe that lowers the tank impedance
xq1a coll b1 e1 vss npn13G2 Nx=4
xq1b coll b1 e1 vss npn13G2 Nx=4
* 30 fF adds to the 2 x 35 fF of Cbe to form the base-emitter arm of the tap
xc1a b1 e1 cap_cmim w=4.5u l=4.5u
* 150 fF sets the capacitive divider near 1:2 against the Cbe-loaded C1 arm
xc2a e1 vss cap_cmim w=10u l=10u
* 20 ohm plus the choke's 7.7 ohm degenerates the DC path, which limits the rise of average current with swing
xre1 r1 vss vss rsil w=4u l=11.4u

* side 2
xq2a coll b2 e2 vss npn13G2 Nx=4
xq2b coll b2 e2 vss npn13G2 Nx=4
xc1b b2 e2 cap_cmim w=4.5u l=4.5u
xc2b e2 vss cap_cmim w=10u l=10u
xre2 r2 vss vss rsil w=4u l=11.4u

* common-mode loss
* 100 ohm between the tank centre tap and vbias damps the in-phase mode, which otherwise oscillates near 72 GHz; the differential mode does not see it
xrcm tap vbias vss rsil w=1u l=14.3u

* output dc block
* 300 fF is 4 ohm at 122.5 GHz against the 50 ohm load
xcdc coll dcb cap_cmim w=14.1u l=14.1u

.ends colpitts
