# Design notes

Each entry is a failure met while designing, with its cause and its fix. Figures come from schematic runs at tt unless a corner is named.

## Transformer halves in opposition

The first tank model declared both halves of the primary from base to centre tap and coupled them with a positive factor. A differential current then flows against the dot in one half, so the two halves cancel and the bases see only the winding resistance (2.2 ohm across them in an AC sweep). The core could only oscillate in phase. The halves are now declared in series-aiding order, base to tap and tap to base, in spice/coils.spice.

## In-phase oscillation near 72 GHz

With the tank centre tap tied straight to vbias, each side is a complete Colpitts oscillator and the in-phase mode wins. The tran bench then finds 1.8 uV of differential base swing and 1.67 V peak to peak at 72 GHz on the output (run with the tap resistor shorted, tt). The fix is a 100 ohm rsil resistor between the centre tap and vbias in spice/colpitts.spice. The differential mode does not see it, and the in-phase mode loses its loop gain. startup now also fails unless it ends with the bases in antiphase and the fundamental 20 dB below the second harmonic.

## Tuning pair cut off at low tail current

With RB = 30 ohm, a 150 pH secondary and Nx=6 pair devices, the oscillator has two stable states below about 5 mA of tail current. In one the pair conducts and the output is near 122 GHz. In the other the secondary's current swing exceeds the tail current, the pair cuts off, the tank Q rises and the swing locks in at 5 V peak to peak differential near 104 GHz. The frequency jumps by 12% between 5 and 6 mA, so no smooth law can be built across it. Raising RB to 100 ohm, the secondary to 400 pH and the pair to Nx=10 halves the secondary current at a given swing and keeps the pair conducting down to 3 mA, which the control law uses as its lowest current.

## Low output power with a large collector choke

A 150 pH collector choke left the 60 fF of the joined collectors unresonated at 122.5 GHz, where they shunt the 50 ohm load with 22 ohm. The output was -10.4 dBm at band code 4 and vtune 0.7 V. A 40 pH choke resonates most of that capacitance and a 20 pH line replaces the 60 pH one, which gives -7.2 dBm at the same point (with the Nx=6 core of that time).

## Tuning range of 9% with the bare pair

With the core, the bias block and the estimated wire loads in place, the tuning pair alone (RB = 100 ohm, Nx=10, 400 pH secondary) moved the output only from 119.5 to 130.3 GHz between 4 and 16 mA, which is 9%. Below 4 mA the pair cut off again. The emitter inductance is RB (tauF + Cbe/gm), and with the junction capacitance alone the Cbe/gm part is too small against tauF to swing far. A 60 fF cap_cmim across each pair base-emitter junction makes the Cbe/gm part dominate, so the inductance follows 1/Itail. The range then became 18% between 1 and 16 mA with no cut-off down to 1 mA (tail_table runs at tt). 120 fF and 200 fF gave less range and less power, because the larger inductance overshoots the secondary.

## Low power and frequency with Nx=6 core devices

Raising the tank frequency by shrinking the primary cost 4 dB of output power, because the tank impedance falls with it. Two Nx=4 devices per side in place of two Nx=6 cut the junction capacitance by a third, which lifted the frequency to the wanted centre with the 297 pH primary and raised the second harmonic to about -4 dBm. The peak per emitter stripe rose from 1.5 to 2.5 mA, still under the 3 mA limit, and the replica in core_bias was rescaled to one quarter of a side.

## Hyperbolic law no longer fitting

The first control law was sized for the pair without the added capacitance, whose frequency followed 1/Itail and needed Itail = 3 mA / (1 - 0.8125 u). With the added capacitance the frequency follows the logarithm of the tail current instead (records/tail_table.csv), and the hyperbolic law made the code steps grow by 1.7 times toward the low codes. vtoi was rebuilt around an exponential converter, an npn diode and 359 ohm of rsil, which gives steps of 1.1 to 1.5% at tt.

## Tail loop oscillating, and an npn sink drifting

A replica loop with a 24 fF Miller capacitor oscillated with a 2 ns period, because the sink gate, the replica mirror and the summing node left three poles within a decade. The loop now uses a 150 fF Miller capacitor with a 2 kohm zero resistor, which settles a vtune step from 0.2 to 1.2 V to 0.1% in 1.7 ns at code 0 and 3.1 ns at code 7 (tt, hand runs). An npn tail sink, tried to avoid the wide gate, settled fast but heated by 11 K at 16 mA, and its current then drifted by tens of percent over the 5.5 ns thermal time constant of the model. The hv NMOS sink stays.

## Tail current probe reading the operating point

The band and tuning benches first took the tail current from the emitter currents of the pair devices. ngspice reports that device quantity only at the operating point, so the record held one constant value and the settling check could not fail. The benches now take the DC current of the two secondary halves into the centre tap.

## Band bench over its time limit

Stepping vtune within one run per code needed 4 ns per step for the tail to settle to 0.1%, and with the MOS devices of vtoi and band_dac the whole circuit runs at 12.5 CPU seconds per simulated ns. The band bench would have taken 18 minutes. Every band and tuning point now starts from its own operating point, where the control law has already settled, and tools/workers.py runs the points as parallel ngspice workers, one thread and one folder each. From its operating point the tail node still follows the core's self-heating for a while and holds within 0.1% from 2.5 ns (an 8 ns run of code 0 at 0.2 V, tt), so the reading window is 2.5 to 2.75 ns. The band bench takes 76 s on 8 workers at tt.

## Start-up seed lost before the core had gain

The first start-up bench applied the 0.15 mV seed as one current pulse at 0.1 ns, while vbias was still rising. The unbiased tank damped the pulse to 1e-10 V before the core reached gain, so the oscillation had to grow through nine more decades, and t90 read 2.29 ns at slow_cold and 85 C (signoff run, schematic). Thermal noise is present all the time, so the seed is now a gaussian current of 2.2 uA per 1 ps from the simulator's fixed seed, sized to give 0.15 mV rms across the unbiased tank (a calibration run at tt). Growth then starts from the noise floor whenever the core has gain. Holding each value for 4 ps, to save CPU time, was tried and dropped (see the entry on the CI time).

## Sink gate slow at power-up with the highest code

At slow_cold the recorded band code is 7, and with vtune at 1.2 V the sink gate took 2.1 ns to reach 90% through the 600 ohm pull-up, which held t90 at 1.96 ns. A 400 ohm pull-up, 0.6 mA more of standing current, brings the gate to 90% in 1.1 ns and t90 to 1.26 ns at both temperatures. The tail loop still settles a 0.2 to 1.2 V vtune step without overshoot beyond 0.2%.

## Code step over the limit at fast_hot

With a 13 uA band unit the largest step between codes was 1.51% at fast_hot (signoff run, schematic). A 12.5 uA unit brings it to 1.47% there, and the coverage margin stays above 2.4 GHz at every corner.

## Tail settling check reading the noise

With the continuous start-up noise, the spread of single-period means of the tail current reached 0.10% in a band window at fast_hot, though the current did not drift. The check now compares the means of the two halves of each window, which a settling tail still fails and the period-to-period jitter does not.

## Tank Q below the plan's budget

The ring-down of the tank with the core unbiased gives a loaded Q of 2.0 to 2.5 between 1 and 20 mA of tail current (records/tail_table.csv, make records at tt). The plan budgets at least 5. The pair's emitter impedance has a real part comparable to its reactance over the whole range, and the core's divider and emitter chokes add their own loss. The core still starts with a large margin, because its negative resistance is near -100 ohm against a few tens of ohm of tank loss, so this costs phase noise rather than function. It stays open until the phase-noise estimate exists.

## Band code chosen by the supply

startup and tuning picked the recorded band code by comparing vdd with 1.45 and 1.55 V, and tran ran code 4 at every corner. A supply names a corner only while no two corners share one, and slow_hot and slow_cold, which the crossings add, both run at 1.4 V. tools/workers.py now takes the code from records/band_code.spice by the corner's name, which signoff passes as $SIGNOFF_CORNER, and fails for a corner that the record lacks. tran, spur, tuning and startup all run through it.

## Base current averaged over part of a period

The base current of each core device swings by about 2.5 mA at the fundamental about a mean of a few microamperes. Averaged over the whole tran window from 1.5 to 4 ns, which holds no whole number of periods, it read 4.07 uA on one side and 12.36 uA on the other (tran at tt, schematic). tran now averages it over whole periods that end at 4 ns, and both sides read 8.34 and 8.35 uA in the same run.

## Frequency still moving at the end of the start-up run

After the supply step the output frequency overshoots and then creeps back as the devices heat. In the low run at tt and -20 C it sits 14% above its final value from 1.0 to 1.5 ns, 0.26% above at 3.5 ns, where the start-up run used to end, 0.10% above at 5 ns and under 0.03% after 10 ns (a 15 ns hand run of that worker, schematic). Read against the mean of the last tenth of the record, the settling to 0.1% came out at 3.59, 4.00 and 5.17 ns for records of 5, 10 and 15 ns, because the heating tail runs close to the 0.1% line for several nanoseconds. The start-up runs now last 15 ns, and the rows still read the first 3.5 ns, which leaves their figures as they were. The settling is now read by the settle runs of make recorded, and the start-up runs of CI end with the rows at 3.5 ns (see CI on a two-core machine).

## Operating point lost with the VT cell

With the VT cell in core_bias, ngspice's gmin and source stepping failed on the whole circuit at several points (band at tt, code 1 and vtune 1.2 V first, schematic), and the transient operating point that follows them failed too, so the band run stopped. The cell has a second solution with no current, and the homotopy lands near it. Three changes were needed. A 1 Mohm rppd from vdd into vb trickles 0.7 uA into the cell, which removes the zero-current solution and let dynamic gmin stepping converge at tt. The gate buffer of the tail loop (xshunt) runs with self-heating off, because its 5 K rise inside the loop stopped gmin stepping at fast_cold with code 3 and vtune 1.2 V; the loop removes its Vbe either way. Points at slow_cold (code 1, 0.2 V) and fast_cold (code 7, 1.2 V) still failed, so every bench now finds its operating point with `optran 0 0 0 10p 50n 0`, a 50 ns power-up transient from zero, which converged at every corner and code tried. The band figures at tt agreed with the gmin-stepping operating point within 0.1%.

## VT cell held off at slow_cold

The first start-up transistor of the VT cell ran from the unit gates into vb. Once the 1 Mohm trickle had lifted vb to 0.68 V, its gate drive was only 0.72 V at 1.4 V of supply, under the hv NMOS threshold at ss and -20 C. The power-up left the cell at 0.7 uA instead of 33 uA, the tail at 0.6 mA at every code, and every band point at 102.7 GHz, the cut-off state of the pair (band at slow_cold, schematic). The start-up transistor now pulls the unit gates to vss, and a 36 kohm load on xwatch holds its gate near 0.2 V once the cell runs, so it leaks nothing measurable.

## Law gates slewed by the cell current

The first VT cell drove the unit and scale gates of vtoi and band_dac straight from its own PMOS diodes, about 0.6 pF and 0.5 pF charged by 34 uA. After the power-up step at slow_cold the scale gate sat near vdd for 3 ns and then fell with a time constant of about 4 ns, the unit gate overshot to 0.25 V and crept back, and the output frequency wandered from 51 to 63 GHz for 10 ns. The start-up bench could not find where the frequency settled in its 15 ns and failed (startup at slow_cold, extracted core). Each gate is now driven by an npn follower with a 2 kohm pull-down, inside a loop like the pref loop, whose sink is a copy of the cell's own device, and the cell keeps a small mirror of its own. The same run then gave a scale gate at 90% in 1.5 ns, t90 of 1.92 ns and the frequency within 0.1% of its final value after 8.1 to 9.0 ns.

## Range short at the slow and hot and the fast and cold crossings

The first ratio-set law (band unit of 8.3 uA, 359 ohm span resistor, fine mirror of 1.75, exponent step about 0.12 and total exponent about 2.5) covered tt and slow_cold, missed fast_hot by 1073 MHz, and missed slow_hot by 2927 MHz and fast_cold by 2207 MHz (band at every corner, extracted core, before make sweep existed for the crossings). Steps stayed at most 1.03% everywhere, the largest at ff_slow_passives, so the exponent could grow. Three attempts followed, each recorded by make sweep in records/band_sweep.csv.

| attempt | change | slow_hot margin | fast_cold margin | locked corners |
|---|---|---|---|---|
| 1 | the law above | -2927 MHz | -2207 MHz | fast_hot -1073 MHz |
| 2 | span resistor 446 ohm and fine mirror of 2, total exponent about 3.2, centring of 19 units for 58 mW at tt | -3291 MHz | -970 MHz | all met, slow_cold 1512 MHz |
| 3 | temperature term of seven scale units in place of seven centring units | -2628 MHz | -915 MHz | all met, slow_cold 1108 MHz |

Neither miss yields to the law. At fast_cold the frequency is nearly flat at the bottom of the range: code 0 falls only from 124.9 to 123.0 GHz while its tail current falls from 1.43 to 0.46 mA (S of 0.026, attempt 2), so no lower tail reaches 121.7 GHz. At slow_hot the top of code 7 needs about 3% more frequency, which at the S of 0.05 found there takes about 1.8 times the tail current, near 33 mA. The same law gives about 25 mA at tt with code 7 and vtune 1.2 V, and dc_power is already 58.9 mW there against the 60 mW limit. Both misses stay listed in signoff/pending with these figures. Closing them needs more tuning range per unit of tail current from the tank (the pair's inductance ratio against the 400 pH secondary), which was not attempted here.

## Tank Q from larger base inductors

A larger base inductor LB gives the pair's emitter impedance a more negative real part, so it was raised from 80 pH to 120, 160, 240 and 360 pH, each with its series resistance scaled for Q = 15 (make q_attempt on the drawn core, records/q_attempt.csv). Tank Q, range, S and power come from tank_q and tail_table at tt over 1 to 20 mA, the range at slow and hot from tail_table at slow_cold moved to 85 C, the stripe peak from tran at fast_hot at its recorded code, and the decay from pair at the three corners.

| LB | tank Q | range at tt | range at slow and hot | largest S at tt | lowest h2 at tt | stripe peak at fast_hot | worst pair decay |
|---|---|---|---|---|---|---|---|
| 80 pH | 2.13 to 2.40 | 17.85% | 17.52% | 0.068 | -7.35 dBm | 2.52 mA | 178.9 dB |
| 120 pH | 2.57 to 3.02 | 18.62% | 17.22% | 0.075 | -3.56 dBm | 3.04 mA | 179.1 dB |
| 160 pH | 2.84 to 3.18 | 19.05% | 16.88% | 0.085 | -0.66 dBm | 3.74 mA | 179.2 dB |
| 240 pH | 3.18 to 3.49 | 21.70% | 16.42% | 0.129 | -0.94 dBm | 4.87 mA | 154.1 dB |
| 360 pH | 2.73 to 4.40 | 25.38% | 18.04% | 0.191 | -5.82 dBm | 5.29 mA | 117.9 dB |

The pair stays stable at every value and corner, and the Q rises as intended, but LB stays at 80 pH. From 120 to 240 pH the range grows at tt and shrinks at the slow and hot crossing, which is the one that the frequency plan is short of. The larger tank swing that lifts the power also lifts the peak stripe current past the 3 mA limit from 120 pH up. S peaks in the middle of the tail range, so the band step, which is sized from the largest S, would have to shrink. At 240 and 360 pH the gain in range comes from the pair cutting off at low current. The base swing at tt is 3.1 and 3.9 V peak to peak at 1 mA, against 1.1 V at 80 pH, and the frequency jumps by 5.4 and 8.1% between 4 and 6 mA, so no smooth law can be built across it. Every value above 80 pH also lowers the centre, by 2.8 GHz at 4 mA at 120 pH, which a smaller primary would have to restore.

## Code step over the limit at ff_slow_passives

With the follower loops in place the unit sense devices run at 0.4 V of drain voltage instead of the 0.9 V of the old diode, so the band legs, whose drains sit lower, deliver relatively more current, and the exponent step grew. The largest step became 1.72% between codes at ff_slow_passives, where S reaches 0.071 (make sweep, extracted core). The legs are now 0.8 of a cell unit (3.2 um against 4 um), and one centring unit was added to keep the top of code 7 at slow_cold. The largest step is 1.39% there, the margins at the three corners are 6560, 1751 and 2338 MHz, and dc_power reads 57.7 mW at tt.

## Gain ratio and start-up at fast_hot with the widened fine range

The whole CI run of the final law (clean clone, colpitts and tuning_pair extracted) missed two locked rows at fast_hot, where the recorded code is 0. At vtune 0.2 V that code runs the tail at 0.8 mA, where the frequency hardly moves with current (S of 0.037), while at 1.2 V it runs at 3.5 mA with S of 0.055, and the fine exponent itself steepens toward the top. The tuning curve rises by 249 MHz per 0.1 V at the bottom and 1241 MHz at the top, so gain_ratio reads 4.98 against 3. The high start-up run at the same code (vtune 1.2 V) took 3.11 ns to reach 90% at 85 C against 2 ns, while the low and kick runs took 0.39 ns, and the unit gate took 2.21 ns to reach 90%. At -20 C the low run stopped with a time step too small at 0.81 ns in the exponent device of vtoi, so startup gave no value there. With the start-up step at 0.05 ps the -20 C run completes, and the high run reads 3.19 ns at -20 C and 3.12 ns at 85 C with the unit gate at 2.05 and 2.18 ns (signoff sim of startup at fast_hot, extracted core), so the slow part is the unit loop at fast_hot, which the high run's larger tail makes visible. A hand run with the unit pull-down at 1 kohm instead of 2 kohm still read 3.00 ns, with the unit gate at 2.06 ns (high run at fast_hot and 85 C, in a scratch copy), so the pull-down is not what limits. The follower base of each new loop sits behind its 42 kohm level resistor with the 100 fF hold capacitor, a pole near 4 ns, where the pref loop has 5.6 kohm; a hand run with both hold capacitors at about 15 fF (3.2 um square) read 2.87 ns, with the unit gate at 1.89 ns and the tail gate now at 2.46 ns, and reference_stable at 60.9 dB (fast_hot and 85 C, scratch copy). That is not enough either, so the high run's start-up at fast_hot needs the tail gate and the law to settle faster together, which is still open. The first law, whose fine range was about two thirds of this one, gave a gain ratio of 2.29 and t90 of 0.43 ns at fast_hot. The cause is the second attempt's choice to spend the larger exponent mostly below the old bottom. The fix still to be made is a smaller fine exponent at the low end, or a fine law that compresses at the top, with the bottom of code 0 at fast_hot kept above about 1.2 mA, and then a new sweep. A 0.05 ps step carried the failing start-up run past 1.2 ns in a hand run. A higher code does not cure the gain ratio on its own: tuning at fast_hot with code 3, whose tail starts at 1.19 mA, read 3.78 (signoff sim, extracted core, record edited by hand for that run and restored). Both misses were mended later, as the entries on the law loops and on the tuning gain below describe.

## Circuit fault no longer reaching the simulation

The planted circuit fault widened the colpitts emitter resistors in spice/colpitts.spice. Once colpitts carried its layout key, every whole-circuit bench simulated the extracted layout, so the patch changed nothing that was simulated and dc_power passed with it (CI run, "no item of spec:dc_power went from pass to fail"). The fault now widens the vbias replica feed in core_bias, a block that stays schematic.

## Tail settling at fast_hot_low

band at fast_hot_low read a tail drift of 0.160% between the halves of a reading window, against 0.1% (CI run, crossings). The other corners and crossings stayed at or under 0.071%. This was not investigated further. After the tail floor and the degenerated unit copy it read 0.0931% there, and at most 0.0787% at the other crossings (clean-clone CI run of commit a4464ed), so the row is no longer listed.

## Law loops slow after the supply step

The unit gate, the scale gate and the tail current took 2.2 to 10.3 ns to come within 2% of their final values after the supply step, against about 1 ns wanted for the start-up row. These figures come from a scratch bench of core_bias, band_dac and vtoi alone, with the tail held at 0.45 V, at the recorded code and vtune 1.2 V (schematic), and the worst was the tail at slow_cold and 85 C. Three causes add up. The VT cell started late, because kick rose through its 36 kohm in about 0.4 ns before xstart could pull the cell gate down, and at ss and -20 C the cell reached its current only after 1.5 ns. The cell then overshoots, with vb up to 60 mV above its final value at fast_hot, so the unit and scale sinks saturate and both loops wind up, and the cell gate itself settles with a time constant of about 0.6 ns, which a kick into vb shows at every corner. The 100 fF hold capacitors behind the 42 kohm level resistors then slew slowly back. A 55 fF capacitor from vdd now lifts kick with the supply edge, xstart is twice as wide, and the hold capacitors are 16 fF. The DC law moves by less than 0.01% at tt, slow_cold and fast_hot (operating point at code 4 and vtune 0.7 V), and reference_stable reads 65.2, 72.4 and 61.7 dB at tt, slow_cold and fast_hot (signoff sim, schematic).

| point | unit before | unit after | scale before | scale after | tail before | tail after |
|---|---|---|---|---|---|---|
| fast_hot, 85 C | 3.39 ns | 2.45 ns | 2.44 ns | 1.92 ns | 5.13 ns | 4.28 ns |
| fast_hot, -20 C | 3.07 ns | 1.98 ns | 2.19 ns | 1.19 ns | 4.62 ns | 3.57 ns |
| slow_cold, 85 C | 5.44 ns | 4.48 ns | 6.01 ns | 3.96 ns | 10.29 ns | 7.67 ns |
| slow_cold, -20 C | 4.91 ns | 4.10 ns | 2.98 ns | 3.51 ns | 9.38 ns | 6.96 ns |

In the whole circuit this is enough at fast_hot. The high run's t90 falls from 3.12 to 0.41 ns at 85 C and from 3.19 to 0.40 ns at -20 C, with the unit gate at 90% after 1.42 and 1.31 ns, and the low and kick runs read 0.38 to 0.40 ns (signoff sim of startup at fast_hot, extracted core). startup at slow_cold was not rerun. The settling above is still short of the 1 ns aim, and the cell is what limits. Three trials did not help. Scaling the unit and scale loops up by two or four (sense units, sinks and a level resistor of 21 or 10.5 kohm) left the settling as it was, because the shift drains scale with the resistor, and it moved the unit current by 0.6 to 0.8% through the unscaled follower base current. Halving the level resistor alone moved the unit current by 3 to 6% and the tail by up to 19%, because the sense units then sit near the edge of saturation. Clamping the start-up pull to pref instead of vss held the cell back while pref settled and doubled the settling at slow_cold. A smaller cell mirror moved the tail by 1.2%. At slow_cold the tail also creeps by about 8% from 5 to 19 ns after the loops have settled, which follows the heating of vtoi's devices and not the loops. The remaining work is a cell gate with a smaller time constant and a start-up that stops short of the final current.

## Tuning gain rising toward the top of the fine range

gain_ratio at fast_hot (4.98 in the clean-clone CI run of commit 38ce8e3) had two causes. The law made the tail's slope against vtune proportional to the tail itself, while below 2 mA the tank's frequency moves about linearly with the tail current (records/tail_table.csv gives 5.4 GHz/mA from 0.3 to 0.7 mA and 3.0 GHz/mA from 2 to 3 mA at tt), so the tuning gain grew with the tail over the 0.8 to 3.5 mA of code 0. The fine current also steepened by 1.48 times from vtune 0.2 to 1.2 V (DC sweep of core_bias, band_dac and vtoi with the tail held, fast_hot, schematic), because the 20 um fine diode held the input device's drain near 0.6 V, at the edge of triode while its gate was low. A diode four times wider, with its mirror, brings that to 1.12. Half a cell unit taken from the exponent's output makes the tail the exponential less about 0.3 mA, so its slope follows the tail plus that offset. The degeneration resistor went from 1.7 to 2.3 kohm, which keeps the top of code 7 at tt near 13.4 mA for dc_power, and the centring current to 16.5 units. With the offset the lowest step ratios grew, so the band legs are now 0.7 of a unit, which holds the largest step at ff_slow_passives near 1.4%. The recorded code is now the highest one whose margin covers a 1% drift (1225 MHz), because the higher codes run the tail where the tank moves most evenly with it. These sizes were chosen with a DC sweep of the law with the tail loaded by two npn13G2 Nx=10 at vdd and vtune through 1 kohm, mapped onto frequency through the previous records/band_sweep.csv. That sweep predicted a gain ratio of 2.25 for code 5 at fast_hot, and tuning read 2.25 (signoff sim at fast_hot, extracted core, before the floor of the next entry).

## No oscillation with the tail cut off

The first sweep with the offset stopped at the fast_cold crossing with no oscillation at code 0 and vtune 0.2 V (make sweep, crossings, extracted core). There the exponential fell below the offset at codes 0 and 1, the tail read 0.000 mA and the bases swung 26 mV, against about 1 V with 0.47 mA at vtune 0.7 V. With no current in the tuning pair the core does not oscillate. The offset is now a whole unit, and a floor of 38 units at the tail, from an NMOS mirror fed by four units, gives half of it back, so above the floor the law is as before, and below it the pair keeps about 0.3 mA.


## Start-up at fast_hot with the higher recorded code

With the offset law, fast_hot records code 5, whose high start-up run (vtune 1.2 V) ends at 8.1 mA of tail. startup read 2.38 ns there at 85 C against 2 ns, and 0.86 ns at -20 C (signoff sim at fast_hot, extracted core, before the tail floor). The base swing first overshot to 3.4 V and then sagged to 84% of its final 2.0 V between 2.0 and 2.4 ns, because the tail sat 16 to 22% low from 2 to 3 ns. The tail followed ctl, which sat 5 to 7 mV low, and ctl followed the unit current, which was still 4 to 6% high at 2 ns. A common error of the unit current moves ctl by about 20 units times that error, because the fine pair's tails (twice 20 units) reach ctl in full through the mirror while the centring and band currents (20 units) push the other way. The unit current was high because the unit loop copied xsmall, with no emitter resistor, so the 57 mV overshoot of vb at 0.75 ns asked for six times the final current, and the loop took until 3 ns to come back. Hand runs of the high start-up deck at fast_hot and 85 C (6 ns, extracted core, scratch copies) ruled out the other suspects. Self-heating switched off in vtoi and core_bias, a smaller or slower cell start-up, the hold capacitors at 8 or 100 fF instead of 16 fF, a weaker sink pull-up, narrower cell mirrors and a clamp from ctl to the fine node each left t90 between 2.35 and 3.5 ns. An emitter resistor on both xsmall and the unit sink found a second operating point of the cell at a lower current and was dropped. The unit loop now copies xlarge with its own rsil emitter resistor, as the scale loop copies it with rppd, so a vb overshoot of 57 mV raises the unit target by about 70% instead of six times. The resistor is 1.54 kohm, 5% under the cell's, because the copy's collector sits 0.55 V higher than that of xlarge. It holds the tail of the law within 2% of the previous law at the three corners (DC sweep of the law blocks). The same hand runs then read t90 of 0.40 ns at fast_hot at both temperatures, with the tail within 5% of its final value from 2 ns on.

## CI over its time aim

The whole of .ci/run took 41 minutes on a clean clone, 18,500 s of CPU on 8 cores, against the 30 minutes that the specification aims at (clean-clone CI run of commit a4464ed). The 18 start-up runs, each 15 ns long with the step held to 0.05 ps, took a third of the CPU, and the 225 band and tuning points took another half. Each band point took 48.6 s of CPU, and 32.9 s without the seed current, because the seed set a breakpoint every 1 ps, after which ngspice restarts with short steps (hand runs of the tt band point at code 4 and vtune 0.7 V, decks taken from that run's build folder, extracted core).

The kick run now ends with the start-up rows at 3.5 ns, because after the kick its frequency settles as the low run's does. In that CI run the two agreed within 0.05 ns at all six points. The seed runs of make recorded end there too, since they read no settling.

The seed was also held for 4 ps at 1.21 uA, which keeps its density at 61 GHz. A band point then took 39.2 s with the frequency 16 MHz lower, about the 15 MHz by which the seed itself moves it. The next clean-clone CI run (commit 6c32454) failed, because tail_settled_band read 0.1156% at ff_slow_passives against 0.1%, where the 1 ps seed had given 0.0717%. The three points at the tail floor (codes 0 to 2 at vtune 0.2 V, 0.49 mA) read 0.097 to 0.116%. A 4.5 ns run of code 0 there shows why. After 1.5 ns the tail creeps up by about 0.07% per 0.25 ns (0.4908 to 0.4942 mA from 1.75 to 4.25 ns), and the drift between the halves of successive windows jumps between 0.006 and 0.116%, so at the floor the figure is set by the seed as much as by that creep. The seed went back to 2.2 uA held for 1 ps. The CPU time of that run (18,488 s, 43 minutes of wall time with other simulations beside it) was no lower than before, so the savings measured on single points did not show in CI. With the 1 ps seed back and the shorter kick run kept, the next clean-clone run (commit 00a1c23) passed in 43 minutes with 19,348 s of CPU, so the CI time stays listed in signoff/pending.

Four other savings were tried on the same hand runs and dropped.

| trial | saving | why dropped |
|---|---|---|
| band step held to 0.2 ps | 35% of band | output frequency 0.1% low against a 0.05 ps step |
| optran of 20 ns instead of 50 ns | none | the tail at slow_cold, code 0 and vtune 0.2 V moved by 0.3% |
| reltol of 1e-3 | 7% of band | output frequency 30 MHz lower |
| differential kick at the start of each band point | window 0.5 ns earlier | the tail at fast_cold still moved by 0.14% in the earlier window |

The next round tried the 0.1 ps start-up step again. The low start-up run at fast_hot and -20 C stopped at 0.597 ns with a time step too small whatever was changed in the options (maxord, chgtol and abstol, gmin, trtol, minbreak, delmin) and with 10 or 30 kohm in series with xstart, which only moved the stop into vtoi's exponent device. It ran through with the seed removed, and also with the seed's steps given a delay of 0.37 ps, and all six start-up runs at fast_hot then passed at 0.1 ps (signoff sim startup at fast_hot). A printout of a trrandom source with a delay then showed that ngspice holds such a source at zero for the whole run, so those runs had no seed at all, and make recorded read the same t90 for the seed at 0.1, 1 and 10 times its size. With the seed stepping every 0.97, 1.013 or 1.03 ps and no delay, the low run at fast_hot stopped again between 0.60 and 0.83 ns, at 85 C as well as at -20 C, in xlarge or xwatch of the VT cell (hand runs of decks from the build folder of the 00a1c23 run). startup is back at a 0.05 ps step with the seed stepping on whole picoseconds, and ending the settling runs at 10 or 12 ns instead of 15 ns was dropped too, since f_settle_ns then moved by up to 2.6 ns (fast_hot, -20 C, high run) and the frequency at 10 ns lay up to 0.039% from that at 15 ns (records of the 00a1c23 run, cut short).

A band point starts from its operating point, where the core has its gain from the first step, so it needs the seed only while the swing grows from the noise. The band, tuning, tran and dcpower decks now take the first 0.5 ns of a fixed gaussian record (benches/seed_burst.spice, written by tools/seed_burst.py) in place of the seed that ran all the time. At the four points with the largest tail drift in the 00a1c23 run (fast_hot_low codes 4 and 5 at vtune 0.2 V, ff_slow_passives code 0 at 0.2 V and fast_cold code 0 at 0.7 V) the drift fell from 0.072 to 0.093% to 0.001 to 0.056%, the frequency moved by 14 to 28 MHz, and the CPU time of a point fell from 37 to 42 s to 33 to 35 s (hand runs, extracted core). The continuing seed was thus a large part of the drift that tail_settled_band reads. The band bench at tt then took 850 s of CPU for its 24 points, 35.4 s a point (signoff sim band at tt).

The repeated MOS units of band_dac's legs and of core_bias's three sense mirrors are now one device each with the same finger width, which takes 10 of the 59 PSP instances out of every run without changing the circuit. dc_power at tt read 57.0467 mW before and after (signoff sim dcpower at tt).

With the seed burst and the merged units, the clean-clone CI run of commit 6d938b8 passed in 38 minutes, with make crossings running one ngspice beside it for most of the run, against 43 minutes before. bowsprit_lo's rows took 1522 s and the crossings' band 642 s, against 1623 s and 829 s. A clean-clone run of commit ce01115, which changes only documents and records, took 37 minutes alone on the machine (bowsprit_lo's rows 1292 s, the crossings' band 659 s). The start-up runs at 0.05 ps are now the largest share, and no saving on them was found that keeps the seed, so the CI time stays listed in signoff/pending.

## Main transient outside the band

tran ran at the recorded code with vtune at 0.7 V, and read 121.17 GHz at tt, 116.98 GHz at slow_cold and 125.24 GHz at fast_hot (clean-clone CI run of commit cc63281), so output_typical, output_steady, vce_peak, stripe_peak and the mismatch run were all read outside 122 to 123 GHz. The recorded code is the highest whose margin covers a 1% drift, so 122.5 GHz lies anywhere inside its fine range, not at its middle. make sweep now finds, after the band runs, the vtune at which the recorded code puts tran's own output at 122.5 GHz, from runs of the tran deck, and records it beside the code. In the last make sweep two runs per corner came within 100 MHz, and tran and spur run there. The row output_in_band holds tran's f_out_ghz within 122.0 to 123.0 GHz at the three corners. slow_hot and fast_cold cannot reach 122.5 GHz with their codes, so their vtune stops at 1.2 and 0.2 V, where tran reads 121.27 and 123.10 GHz (make sweep, extracted core, records/band_code.spice).

## CI on a two-core machine

The clean-clone CI run of commit cc63281 took 16,100 s of CPU and 36.9 minutes on 8 cores, and 125 minutes on two, past the 120 minutes after which a run does not land. Measured one bench at one corner on an idle machine (signoff sim at tt, extracted core, before the changes below), a band point took 50.5 s of CPU, a 3.5 ns start-up run 98.5 s, a 15 ns one about four times that, pair 228 s, dcpower 82 s and tran 76 s. The 225 band and tuning points were thus two thirds of the budget.

The 15 ns start-up runs moved to the settle runs of make recorded, and every start-up run of CI ends with the rows at 3.5 ns. Each ngspice run of the workers also holds one of as many slot files as the CPU affinity allows, so the three corners that signoff starts at once no longer run 24 simulations on 8 cores. signoff run of bowsprit_lo alone then took 24.6 minutes and 10,220 s of CPU on 8 cores, which was still too much for the 8,000 s aimed at for the whole of CI.

A band point was then cut down on hand runs of the tt point at code 4 and vtune 0.7 V (deck from the build folder, extracted core, one ngspice each).

| change | CPU time of the point | effect on the point |
|---|---|---|
| none | 48.3 s | 117.592 GHz, h2 -5.863 dBm, tail move 0.0022% |
| optran stepped by 50 ps instead of 10 ps | operating point from 17,681 to 4,816 iterations | none |
| seed burst as a B source's pwl function | time points from 29,011 to 27,514 at 0.1 ps | frequency 0.2 MHz lower |
| step held to 0.2 ps instead of 0.1 ps | with the two above, 22.1 s | frequency 0.09% lower, h2 0.07 dB lower, tail move 0.0023% |
| maxord 3 | none | figures identical to those of the second-order run |
| device bypass, KLU | within 6%, the scatter of the same deck between runs | none |

The pwl source of the seed had set a breakpoint at each of its 500 values, after each of which ngspice restarts with short steps. The pwl function of a B source interpolates the same values without breakpoints. Against a 0.05 ps step the frequency reads 0.025% low at 0.1 ps and 0.12% low at 0.2 ps. A reltol of 1e-3, dropped before for its frequency shift, also raised h2 by 0.12 dB and the tail move to 0.0087%. band and tuning now run at 0.2 ps, because their rows read spans, steps, gains, power and margins of at least 1.4 GHz at the three corners, which a common offset of 0.1% hardly moves. tran keeps 0.1 ps, because output_in_band reads its absolute frequency. The power-up step and the seed burst apply to band, tuning, tran and dcpower, and the 0.2 ps step to band and tuning alone. With them a band point took 25.7 s of CPU with eight at once (make sweep at fast_hot), and make sweep kept the codes of every corner, with margins of 6192, 1830 and 1528 MHz at tt, slow_cold and fast_hot against 6362, 1989 and 1412 MHz before.

The clean-clone CI run of commit ee38e69 then took 7,784 s of CPU and 19.3 minutes on 8 cores, and 73.0 minutes with 8,506 s of CPU on two (`taskset -c 0,1`, with make crossings on the other six cores for half of it). Its workers' runs took 7,007 s, of which the 192 band points took 4,048 s at 21.1 s each and the 18 start-up runs 1,516 s. Every row that was met before was met again. The band and tuning rows moved by about the offset above, the rows read from tran moved with its new vtune, and tail_settled_band read at most 0.047%, at fast_hot_low. The two band_cover misses moved by the same offset, from -1735 to -1886 MHz at slow_hot, where the top of code 7 sets the margin, and from -1099 to -1007 MHz at fast_cold, where the bottom of code 5 sets it.

A clean-clone run of commit 99c5b6d, which changes only the tools' structure and no simulation, took 8,010 s of CPU and 20.0 minutes, so the CPU time sat on the 8,000 s aimed at within the scatter between runs.

The model bench then added about 240 s of CPU at each corner (signoff sim model at tt, slow_cold and fast_hot), the pn bench about 22 s and the model fault a tran run at each corner, so startup and pair were cut down next. The start-up seed now runs from a fixed record like the burst of the other benches: 15,000 gaussian values, one per ps from numpy's generator with seed 2, scaled to 2.2 uA (benches/seed_noise.spice, written by tools/seed_burst.py), which last to the end of the 15 ns settle runs. As the pwl function of a B source it sets no breakpoints, so the short restarts after each step of the trrandom seed are gone, and with them the time step too small at fast_hot. Every start-up run at tt, slow_cold and fast_hot, at -20 and 85 C, ran through at 0.1 ps and at 0.2 ps, and startup now runs at 0.2 ps. The 18 runs took 1,414 s of CPU at 0.05 ps with the trrandom seed, 609 s at 0.1 ps and 391 s at 0.2 ps, or 17.4 to 29.1 s a run against 66.2 to 96.3 s (signoff sim startup at each corner and temperature, three workers, extracted core). A second B source with the same record on an unloaded node added 0.2 s to a 20 s run, within the scatter between repeats. The worse t90 of -20 and 85 C moved from 0.89 to 0.89 ns at tt, from 1.95 to 1.91 ns at slow_cold and from 0.86 to 0.86 ns at fast_hot. h1_rejection_db read 56.3 to 67.3 dB against 59.9 to 67.8 dB, and base_phase_error_deg at most 0.006 degrees against 0.026. A settle run at fast_hot and -20 C ran through to 15 ns and read f_settle_ns 5.32 ns against the 5.39 ns recorded.

pair now powers up once for each tail setting and kicks the core twice in the same transient, differentially at 10 ps and in common mode at 510 ps, when the first kick has decayed by at least 177 dB. The deck records the shape of each kick beside the two modes, and post.py reads each kick from the end of its shape to the start of the next or the end of the record, the same 0.499 ns that each separate run read before. The bench took 171 to 175 s of CPU at one corner with four power-ups and 89 to 91 s with two (signoff sim pair at tt, slow_cold and fast_hot, extracted core). pair_stable read 190.04, 177.28 and 204.80 dB at tt, slow_cold and fast_hot against 190.04, 177.28 and 204.82 dB before, and no single decay moved by more than 0.3 dB.

The clean-clone CI run of commit 3f9518e, with the model and pn benches and the band_dac fault, took 6,795 s of CPU and 15.8 minutes on 8 cores. Its 18 start-up runs took 21.5 s each and the model bench 613 s over the three corners, of which 353 s were its 18 whole-circuit points. That revision was not run on two cores.

## Misses at the crossings outside CI

make crossings ran tran, tuning, startup, dcpower, pair and reference once at each of the five crossings (records/crossings.csv, commit 51da7f1 for the benches, extracted core). tran, pair and reference ran everywhere. The run on commit ee38e69, with tran at each crossing's recorded vtune, met the same misses. Its stripe current peaked at 2.95 mA at ff_slow_passives, where vtune sits at 1.05 V, 1.8% under the 3 mA limit, against 2.79 mA at vtune 0.7 V before.

| bench | crossing | what happened |
|---|---|---|
| tuning | slow_hot, fast_cold | the recorded code covers 108.39 to 121.26 GHz and 123.10 to 133.58 GHz, so the bench stops, as band_cover misses there |
| startup | ss_fast_passives | the kick run gives no t90 inside the rows' 3.5 ns, because the output is still falling toward its final swing |

The pair bench had stopped at fast_cold at its first time point, with a time step too small in xwatch of the VT cell, in the lowest-tail runs. Its operating point came from a power-up transient with a 10 ps first step, and tran could not leave that point at any step size (0.01 to 0.1 ps). With a 1 ps first step in optran the same deck runs, and pair reads 178.1 dB at fast_cold (hand runs of that corner's deck, then signoff sim pair at fast_cold and make crossings).

At ss_fast_passives the recorded code is 7, and at vtune 0.2 V its tail settles at 1.79 mA, where the output swing is only 0.18 V peak to peak. The waveforms of the low run there in the earlier make crossings (commit 490e2f0, 4 ps seed) show why t90 has no value. After power-up the unit and scale gates of core_bias undershoot their final levels by about 0.1 V between 1.0 and 1.5 ns while their loops settle, so the law's currents run high. The tail gate then rises to 1.07 V at 1.75 ns against its final 0.75 V, and the output grows to 0.58 V peak to peak at 1.25 ns. It falls back as the tail gate comes down, and reaches its final swing near 3.7 ns, after the 3.5 ns that the rows read. The oscillation itself starts within 0.75 ns. This is the law's settling after power-up, the same that sets t90 of the high runs at slow_cold, and it was not mended here. The miss stays listed in signoff/pending.

dcpower, whose row holds only at tt, read 65.9, 68.1 and 65.8 mW at slow_hot, fast_cold and fast_hot_low, 119.3 mW at ss_fast_passives and 57.5 mW at ff_slow_passives, all at code 7 and vtune 1.2 V. At ss_fast_passives that point runs 62.1 mA of tail against 13.05 mA at tt and 22.96 mA at slow_cold (records/band_sweep.csv). The cause was not traced here. A user who sets code 7 and vtune 1.2 V on such a part draws twice the power of tt, so the datasheet must state it.

## Law read low after optran

The first law runs of the model bench swept vtune with a DC sweep straight after optran, and read the tail at code 7 and vtune 0.7 V as 4.142 mA at tt, 2.8% under the 4.259 mA that the oscillating circuit carries there (tuning bench). The secondary's centre tap sat only 2.0 mV under the pair emitters, where 2.07 mA in each 5.13 ohm half drops 10.6 mV, so that solution broke Ohm's law in the coils. After a reset the same sweep reads 4.244 mA with the right drop, 0.35% under the oscillating value (hand runs of the law deck at tt, extracted core). The law deck now resets the circuit between optran and the sweep. The phase-noise decks met a related fault in .ac and .noise, described below.

## Law fit off by 4% at slow_cold

A law of the form tail = A exp(x0 + X code + a cubic in vtune) less an offset fitted the law runs over vtune 0.2 to 1.2 V only within 2.7% at tt, 3.2% at slow_cold and 14.5% at fast_hot, the last because the floor holds the lowest codes there. A smooth floor brought fast_hot to 1.6%, but slow_cold stayed at 4.2%. The step per code in ln(tail) falls from 0.163 at the bottom of the range to 0.135 at its top at tt, so the converter compresses as its current grows, while at slow_cold with vtune 1.2 V the top codes step by up to 0.164, where the tail runs away. The converter's output T now solves ln T + rho1 T + rho2 T^2 = x, and the law fits within 0.78% at tt, 0.90% at slow_cold and 0.82% at fast_hot (law runs of the model bench, signoff sim at each corner). The largest misfits lie at the lowest codes near the floor, where S is about 0.024, so they move the frequency by less than 0.03%.

## Tank fit over the whole tail range

A cubic in ln(tail) fitted the tank runs of one code at tt within 0.02%, but over the 1.15 to 26 mA of code 7 at slow_cold only within 0.14%, which with the law's error put the model 0.24% off the circuit there. Over the tail range of all codes (0.4 to 17.5 mA at tt, twelve runs), degrees 4, 5 and 6 fit within 0.072, 0.035 and 0.004%, and hold within 0.066, 0.030 and 0.006% at seven runs between them (hand runs of the tank deck at tt, extracted core). The tank fit is a sixth-degree polynomial in ln(tail) over twelve runs spaced evenly in ln(tail) from the lowest tail of code 0 to the highest of code 7, each end widened by 15%.

## Phase noise above the stretch limit

The phase-noise estimate of the pn bench misses the stretch row by 8.5 to 10.4 dB at the three corners (signoff sim of pn at each corner, extracted core). It applies Leeson's formula, with 6 dB for the second harmonic, to three runs at the corner's recorded code and vtune. A band point of the whole circuit gives the fundamental f0, the swing (the amplitude of the fundamental of vb1 - vb2) and the mean tail current. An .ac sweep across the bases of the tank, with the core unbiased and the pair on an ideal tail at that current, gives the parallel resistance Rp at the tank's resonance and its open-loop Q, f |dY/df| / 2G. Psig is the swing squared over 2 Rp. F is the noise current that the biased core, the pair and the coils drive into the tank, from .noise referred to a current source across the bases, over the thermal noise 4kT/Rp of Rp alone, so Rp cancels between F and Psig. In the same run a lone rsil and a lone rppd give their 4kT/R within 0.1%, and the core's own poly resistors make 14 to 22% of the noise at the bases. Every analysis runs on the default solver.

| corner | tail | f0 | swing | Q, ring-down Q | Rp | Psig | F | estimate | plain tank |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4.98 mA | 61.16 GHz | 0.688 V | 2.42, 2.50 | 227 ohm | 1.04 mW | 4.73 | -76.23 dBc/Hz | -81.83 dBc/Hz |
| slow_cold | 12.10 mA | 61.22 GHz | 0.616 V | 2.45, 2.48 | 218 ohm | 0.87 mW | 6.92 | -74.62 dBc/Hz | -80.17 dBc/Hz |
| fast_hot | 1.81 mA | 61.19 GHz | 0.646 V | 2.24, 2.32 | 227 ohm | 0.92 mW | 2.78 | -76.55 dBc/Hz | -82.49 dBc/Hz |

The plain tank is the plan's Colpitts tank with the pair uncoupled (Q 8.8) at the same swing, F and reactance, so its Rp grows with its Q. The tuning technique thus costs 5.5 to 5.9 dB at the same swing and 11.1 to 11.9 dB at the same signal power, and the pair with its base resistors makes most of the noise at the bases. The plain tank misses -85 dBc/Hz as well, so the row is out of reach for this core at this swing whatever the tuning, and the base inductor attempt for more Q (records/q_attempt.csv) moved Q by far less than the factor of 2.7 that 8.5 dB needs. The estimate is optimistic, because .noise linearises the core at its operating point, where it does not switch.

The first version of the bench took its operating point from optran, as the other benches do, and read Q of 1.34 to 1.73 and F of 1.5 to 3.1. After optran ngspice linearises npn13G2 wrongly. The .ac impedance of one biased npn13G2 changed with the optran step (10 against 50 ps) and differed from that after a plain DC solution, while a transient from the same point did not change (hand runs, tt). The pn decks now start .ac and .noise from the plain DC solution, which matched optran's node voltages within 0.03% at the three corners, and tools/pn.py fails when a log shows a transient operating point. The ring-down Q of the same tank, read only while it rings, agrees with the open-loop Q within 4%. post.py's tank_q reads the ring-down over the whole 0.3 ns record, after the ring too, and read 2.43, 1.93 and 2.40 against 2.50, 2.48 and 2.32, so the tank Q of records/tail_table.csv (2.1 to 2.4) carries that bias. That record was not made again here.

## Stripe current over its rating with vtune at vdd

make bad_inputs ran the whole circuit with each input outside its operating range at slow_cold and fast_hot (records/bad_inputs.csv, extracted core). Every case kept oscillating, the collector-emitter peak stayed at most 1.93 V and no base-emitter junction went into reverse by more than 0.69 V. With vtune at vdd (1.6 V) at fast_hot the tail runs so high that the core carries 4.23 mA per emitter stripe, 41% over the 3 mA of the kit's rule. The runs do not show at which vtune between 1.2 V and vdd the rule is first broken, so the datasheet limits vtune to its operating range for now. The law's top end is bounded in later work on the law.


## Supply entering the law through its current copies

At tt, code 4 and vtune 0.7 V the tail read 3.28 mA at 1.4 V and 2.50 mA at 1.6 V (DC sweep of vsupply on the law blocks loaded by the core, scratch deck, extracted core). Probes in series with each current into ctl showed why. Between 1.4 and 1.6 V the fine mirror's sink grew by 29.5 uA, against 7.8 uA for the centring units, 3.4 uA for the temperature term and 1.8 uA for the band legs, so the net current into ctl fell by 16.5 uA and the exponent by 0.29. The fine pair's two tail sources sat at 0.26 and 0.35 V of drain voltage at 1.4 V, on the edge of triode, and their 40 units were cancelled at ctl by 16.5 centring units and the band legs, which ran at twice that drain voltage. The same starved tails made the top end run away. At ss_fast_passives with code 7 and vtune 1.2 V the input source sat at 1.28 V, the tail source carried 170 uA against 204 uA at 1.5 V, and the tail read 62.3 mA against 16.1 mA at 1.5 V, so the runaway came from the supply headroom and not from self-heating.

The fine pair now has one tail source for both inputs, each through its own 1 kohm, and ctl takes the difference of the two input currents, one side directly and the other through an NMOS mirror, so the source's own current cancels at ctl whatever the supply does to it. Every other PMOS copy into ctl, the anchor, the offset and the floor is cascoded from a gate 0.3 V under the unit gate, set by a copy of the cell's device through 3 kohm. The centring is now a sink of 21 units through an NMOS mirror, and the anchor 48 scale units. The band legs grew from 0.7 to 0.8 of a unit, because their copies now run at the drain voltage of the sense units and lost the excess that channel-length modulation had given them. On the same deck the tail at code 4 and vtune 0.7 V moves by 2.6% between 1.4 and 1.6 V at tt, 2.0% at slow_cold and 3.0% at fast_hot, and the top of code 7 at ss_fast_passives reads 15.6 mA at 1.4 V and 15.7 mA at 1.6 V. The pushing bench reads 0.93, 1.57 and 1.28 GHz/V at tt, slow_cold and fast_hot (signoff sim of pushing, extracted core, before make sweep).

Two steps on the way were dropped. Sinks from vb for the unit and scale followers, which hold the followers' Vbe against the supply, added five Nx=8 bases to vb and slowed the VT cell's start until t90 read 3.14 ns at slow_cold and 85 C. Cascodes on the sense units of the unit and scale loops wound the unit loop down to 0.25 V after power-up, because the cascode gate started high. With 2 kohm pull-downs and uncascoded sense units the unit current still follows the supply by about 1.3%, and the centring sink, which is made of the same units, takes most of that back out of ctl.

## Range at the slow corners without the supply runaway

The old law ran its tail about 20% higher at 1.4 V than at 1.5 V, and slow_cold, slow_hot and ss_fast_passives run at 1.4 V. With the supply taken out, the band margins mapped through the model's tank fits fell at slow_cold from 1789 to 288 MHz, and the anchor went from 44 to 48 units, which lifts every tail by about 9% and dc_power at tt by about 1 mW. make sweep on this law reads margins of 6395 MHz at tt, 666 MHz at slow_cold and 1664 MHz at fast_hot. At the two crossings already listed, slow_hot went from -1886 to -3410 MHz and fast_cold from -1007 to -949 MHz (records/band_sweep.csv, extracted core), so the runaway had been lifting the top of slow_hot. The output power at slow_hot in tran at code 7 and vtune 1.2 V reads -8.94 dBm against -10.47 dBm before (make crossings). The tuning bench stops there, because the code does not reach the band, so no run reads the power over the part of the range that the code covers.

## Start-up slowed by the cascode gate

With the cascoded copies, startup at slow_cold read t90 of 2.24 ns at -20 C and 2.04 ns at 85 C, with the sink gate at 90% after 2.54 ns (signoff sim of startup, extracted core, codes of the earlier law). The supply edge coupled the cascode gate up to about 1 V through the gates it drives, so every cascoded copy was starved until the gate came down through its 3 kohm level, about 2 ns at ss and -20 C. The pref loop also rang after power-up and swung vbias from 0.13 V high to 0.03 V low within 1.7 ns. An NMOS now pulls the cascode gate down while a 100 fF capacitor from vdd holds its gate up after the supply edge, which a 40 kohm bleed releases over about 4 ns. A low cascode gate only gives the copies more drain voltage, so the pulse may outlast the start. A 2.6 kohm zero in series with the pref hold capacitor damps the ring. t90 then reads 0.91 and 0.94 ns at slow_cold, 0.77 and 0.58 ns at tt and 0.70 and 0.57 ns at fast_hot at -20 and 85 C (the same runs after the change). A pull-down gated by the cell's kick node loaded kick and slowed the cell (1.57 to 2.02 ns), and the zero alone or the pull-down alone each left t90 near 1.9 to 2.3 ns at slow_cold. The DC law moved by less than 0.0001%.

## Tail overshoot after power-up

After every power-up the tail runs far above its final value. At tt with code 7 and vtune 1.2 V it peaks at 70.5 mA near 2.4 ns and stays above 30 mA for 1.5 ns before it settles at 13.1 mA (scratch run of the startup deck over 5 ns, extracted core, averaged over 50 ps). That is 3.5 mA per pair emitter stripe against the kit's 3 mA. While the scale loop undershoots after power-up, its gate falls to 0.42 V against its final 0.60 V, the anchor and the temperature term run high, ctl rises to 0.88 V against 0.79 V, sense collapses and the shunt lets the sink gate climb. The same overshoot leaves the kick run at ss_fast_passives still falling at 3.5 ns, so startup gives no t90 there (make crossings). Three attempts did not lower it. A centring feed of eight units instead of four read 70.4 mA, and zeros of 10 and 40 kohm in series with the unit and scale hold capacitors read 68.5 and 68.2 mA (the same scratch deck). The mend still to be made is a scale loop that does not undershoot, or a bound on the sink gate during start-up. The pending list carries it.

## DC power over its limit with vtune on the pin

Every bench drove vtune from a source behind the fixture's 1 kohm into the 12 kohm input, so a level of 1.2 V put 1.108 V on the pin, and no run reached the top of the pin's range. With the level on the pin, dcpower at tt read 62.54 mW against the 60 mW limit (signoff sim of dcpower, extracted core). The benches now set each level on the pin. The source behind 1 kohm adds the drop of the current that a copy of the attenuator draws at that level, so the pin sits at the level and still sees 1 kohm, and dcpower prints the pin level, which the row dc_power_pin holds at 1.2 V.

A first mend moved the attenuator's tap from 3.07 to 2.84 kohm of 12 kohm (commit d4c0c90). It met 60 mW at tt, but it scales the top of the law at every corner by the same ratio, so code 7 at slow_hot topped out at 119.51 GHz against 120.40 GHz, and the listed band_cover miss there grew from -2595 to -3494 MHz (signoff sim of band at slow_hot in the crossings configuration on both attenuators, extracted core). That attempt is left out, and the attenuator is back at 17.3u over 5.77u.

With a sense source in each block's supply, the dcpower deck at tt split the 41.7 mA as 16.5 mA of tail, 18.6 mA of core, 3.6 mA of core_bias and 2.9 mA of vtoi (scratch run, extracted core). The vbias replica now runs at an eighth of a core side, 15 feed units into one stripe over 222 ohm, and the pref pull-down is 1.2 kohm, since the gates that it discharges are now about half as wide. dcpower reads 59.40 mW at tt, 54.18 mW at slow_cold and 67.69 mW at fast_hot, and startup reads t90 of 0.74 and 0.74 ns at tt, 1.08 and 1.13 ns at slow_cold and 0.64 and 0.54 ns at fast_hot at -20 and 85 C (signoff sim of dcpower and startup, extracted core). In the scratch deck the core's mean current under oscillation falls by about 4.6%, from 18.57 to 17.72 mA, because the core's base current is now a larger share of the feed.

Three cuts in vtoi's sink-gate pull-up were tried in scratch copies and dropped. 1.2 kohm with a one-stripe shunt read t90 of 2.65 ns at tt and 85 C, and its -20 C kick run did not reach its threshold. 600 ohm with a three-stripe shunt read 59.22 mW but t90 of 1.96 ns at slow_cold, against the 1.6 ns of startup_margin. 800 ohm with a diode-connected PMOS of 40 or 80 um to charge the gate at power-up read 2.46 to 2.49 ns there. Unit and scale pull-downs of 3 kohm with the replica change read 58.73 mW and 1.72 ns at slow_cold and -20 C. The sink gate and the law's loops set the start-up at slow_cold, so their standing currents stay.

make sweep on this circuit reads band_cover -2588 MHz at slow_hot and -944 MHz at fast_cold, against -2595 and -949 MHz before it, and every other corner and crossing keeps a positive margin (records/band_sweep.csv, extracted core).

## Temperature drift over the plan's 1% at slow_cold

make drift on the supply-independent law, with vtune on the pin, reads the frequency at code 4 and vtune 0.7 V 1.21% lower at 85 C than at 27 C at slow_cold, against the plan's 1% and against -0.73% for the law before it (records/drift.csv at commit 5969035 and at commit c39814f, extracted core). The tail there rises by 14% from 27 to 85 C, where the law before it raised it by 23%. tt and fast_hot stay within 0.39%. With the vbias replica halved in core_bias, make drift on commit e5580df reads -1.37% there, with the tail rising by 12%, and tt and fast_hot stay within 0.55% (records/drift.csv, extracted core). No row of the specification holds the drift at a fixed code and vtune, and the cause has not been traced or mended.
