bowsprit-lo pn_noise: noise current across the bases of the biased core at the operating tail current of tools/pn.py
.include ../spice/bowsprit_lo.spice
xcore coll b1 b2 e1 e2 r1 r2 tap vbias dcb 0 colpitts
.include tank_fixture.spice

* noise input
* the input noise referred to this source is the noise current that the core, the pair and the coils drive into the tank
iprobe b2 b1 dc 0 ac 1

* poly resistor check
* lone kit resistors of about 100 ohm, each driven by its own source, whose noise must match 4kT/R
xcheck_rsil check_rsil 0 0 rsil w=1u l=14.3u
icheck_rsil 0 check_rsil dc 0 ac 1
xcheck_rppd check_rppd 0 0 rppd w=4u l=1.27u
icheck_rppd 0 check_rppd dc 0 ac 1

.control
set num_threads=1
* The operating point is the plain DC solution and not optran's as in the other benches, because after optran ngspice linearises npn13G2 wrongly and ac and noise results follow the optran step.
noise v(b1, b2) iprobe lin 1 $frequency $frequency 1
* The figures go to a file of their own, because the notes that ngspice writes to stderr can split a line of the log.
print all > pn_noise.txt
destroy all
noise v(check_rsil) icheck_rsil lin 1 $frequency $frequency
let rsil_product = onoise_spectrum * inoise_spectrum
print rsil_product >> pn_noise.txt
destroy all
noise v(check_rppd) icheck_rppd lin 1 $frequency $frequency
let rppd_product = onoise_spectrum * inoise_spectrum
print rppd_product >> pn_noise.txt
.endc
.end
