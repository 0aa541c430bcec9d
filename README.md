# bowsprit-lo

bowsprit-lo is a 122 GHz signal source for a wearable vital-sign radar in IHP SG13G2. A differential Colpitts pair oscillates near 61 GHz, and its second harmonic is taken from the joined collectors into 50 ohm. The tank has no varactor. Its coil is the primary of a 1:1 transformer (k = 0.7, Q = 15) whose secondary is loaded by the emitters of a base-degenerated npn13G2 tuning pair. The pair's emitter impedance is inductive and falls as its tail current rises, so the tank inductance, and with it the frequency, follows the tail current. A control law turns the fine input vtune and a static 3-bit band code into that tail current. The IP runs from 1.4 to 1.6 V over -20 to 85 C.

```
 vdd ─┬────────────── choke ──┬── dc block, line ── out (50 ohm)
      │                       │ joined collectors
 iref ► core_bias ─ vbias ─ 100 ohm ─ tank centre tap ─ colpitts  Q1 Q2, C1 (b-e), C2 (e-gnd)
      │   │ unit, scale (VT cell)                         ║ primary 297 pH
      │   ▼                                               ║ k = 0.7
 band[2:0] ► band_dac ── ctl ──┐                          ║ secondary 400 pH
                               ▼                     tuning_pair  Q3 Q4, RB, LB, Cx
 vtune ─────► vtoi  attenuator, PMOS pair, exponential converter, replica-loop sink ──► tail
```

## Results

The figures below come from one run of .ci/run on a clean clone of commit 37ba5b7 with an empty HOME, on two cores (`taskset -c 0,1`), with the locked files beside the clone, so signoff's comparison with the lock ran and passed. colpitts and tuning_pair were simulated from their extracted layouts (capacitance only), the other blocks from their schematics with estimated wire loads. The run ended SIGNOFF PASS for bowsprit_lo, colpitts and tuning_pair, with both planted faults caught, and SIGNOFF FAIL for crossings, so it exited with 2. In crossings the band bench at fast_cold had not finished after signoff's 30 minutes, so every band row there gave no value. The band points of that run took 50 to 61 s of CPU each on average, against 24.6 s in the run of commit df30347, and one band point with the core_bias of this revision and of the revision before it took the same 64 s on this machine, so the change in core_bias did not slow the points. The record targets make crossings, bad_inputs, drift, recorded and envelope ran on the machine's other six cores during the first 80 minutes. The run took 164.9 minutes and 19,198 s of CPU (user plus system), over the 8,000 s budget (signoff/pending, ci_time). `signoff run` of crossings alone on the same clone, on eight cores,, gives the crossing figures below.

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| output_typical, h2 at the recorded code and vtune | at least -10 dBm | -4.75 dBm | | |
| output_steady, drift of h2 | at most 0.2 dB | 0.004 dB | 0.005 dB | 0.007 dB |
| vce_peak | at most 3.8 V | 1.62 V | 1.49 V | 1.69 V |
| band_cover, margin of the best code | at least 0 MHz | 7425 MHz | 1420 MHz | 3051 MHz |
| fine_span, smallest over the codes | at least 2.5% | 13.01% | 13.66% | 8.51% |
| code_step, largest | at most 1.5% | 0.95% | 1.04% | 0.86% |
| monotonic, smallest rise per 0.1 V | at least 0 MHz | 1042 MHz | 883 MHz | 684 MHz |
| gain_ratio | at most 3 | 1.85 | 2.46 | 2.43 |
| power_min from 122 to 123 GHz | at least -10 dBm | -4.97 dBm | -5.97 dBm | -7.09 dBm |
| power_flat from 122 to 123 GHz | at most 2 dB | 0.35 dB | 0.32 dB | 0.77 dB |
| startup t90, worse of -20 and 85 C | at most 2 ns | 0.74 ns | 1.13 ns | 0.64 ns |
| fundamental_rejection, worst of 10 mismatch samples | at least 20 dB | 28.4 dB | | |
| dc_power at code 7 and vtune 1.2 V | at most 60 mW | 59.4 mW | | |
| pair_stable, worse decay | at least 0 dB | 185 dB | 179 dB | 197 dB |
| model_agreement, largest frequency error of the model over vtune 0.2 to 1.2 V | at most 0.3% | 0.053% | 0.066% | 0.031% |
| phase_noise (stretch), an estimate from the tank's Q, the swing and .noise | at most -85 dBc/Hz | -75.87 dBc/Hz, not met | -74.32 dBc/Hz, not met | -76.12 dBc/Hz, not met |

The project's own rows in the same run follow, worst over the three corners where not split.

| row | limit | figure |
|---|---|---|
| output_in_band | 122.0 to 123.0 GHz | 122.59 GHz at tt, 122.59 GHz at slow_cold, 122.47 GHz at fast_hot |
| dc_power_pin, vtune on the pin while dc_power is read | 1.199 to 1.201 V | 1.200 V |
| startup_margin, the startup figure | at most 1.6 ns | 1.13 ns |
| supply_pushing, worst of -20, 27 and 85 C | at most 2 GHz/V | 1.68 GHz/V at tt, 1.67 GHz/V at slow_cold, 1.23 GHz/V at fast_hot |
| pair_stripe_current, largest band tail over 20 stripes | at most 3 mA | 1.01 mA |
| tail_settled_band, tail_settled_tuning | at most 0.1% | 0.033%, 0.022% |
| startup_mode | at least 20 dB | 50.7 dB |
| startup_antiphase | at most 10 degrees | 0.023 degrees |
| reference_stable | at least 20 dB | 57.0 dB |
| stripe_peak | at most 3 mA | 2.45 mA |
| vbe_reverse | at most 0.9 V | -0.56 V |

Both planted circuit faults were caught. The vbias replica feed drawn ten times too wide was caught by dc_power at 93.6 mW at tt. The band2 leg of band_dac drawn at the width of the band1 leg, which moves the model's law (an earlier signoff sim of model on a patched copy read a law fit of 62% and a model error of 1.19% at tt), was caught by output_in_band at 120.50 GHz at tt, and 120.50 to 121.42 GHz over the three corners.

The phase-noise figure is an estimate from Leeson's formula, taken on the extracted core at the recorded code and vtune with the open-loop tank Q of 2.42 at tt (2.45 at slow_cold, 2.24 at fast_hot), the base swing of the whole circuit and the noise factor from .noise of the core, and it is not a simulated spectrum. The row is a stretch row and gates nothing. The plan's plain Colpitts tank with Q 8.8 would read -81.83 dBc/Hz at tt at the same swing and noise factor, so the row is out of reach for this core with or without the tuning pair (design notes, phase noise above the stretch limit).

At the crossings, `signoff run` of crossings on eight cores gives the band rows below (signoff/crossings.toml). It took 21.6 minutes and ended SIGNOFF OPEN, with band_cover open as listed in signoff/pending.

| crossing | band_cover | fine_span | code_step | tail_settled_band | pair_stripe_current |
|---|---|---|---|---|---|
| slow_hot (ss, 1.4 V, 85 C, wcs) | -2588 MHz, missed | 9.80% | 0.78% | 0.013% | 1.14 mA |
| fast_cold (ff, 1.6 V, -20 C, bcs) | -944 MHz, missed | 5.63% | 0.84% | 0.033% | 0.57 mA |
| fast_hot_low (ff, 1.4 V, 85 C, bcs) | 3394 MHz | 8.72% | 0.82% | 0.038% | 0.66 mA |
| ss_fast_passives (ss, 1.4 V, -20 C, hbt wcs, res and cap bcs) | 6366 MHz | 10.50% | 0.78% | 0.060% | 1.02 mA |
| ff_slow_passives (ff, 1.6 V, 85 C, hbt bcs, res and cap wcs) | 3801 MHz | 11.69% | 1.19% | 0.022% | 0.57 mA |

The two band_cover misses stay listed after three recorded attempts (see the design notes). make crossings ran the other benches once at the crossings on commit 001374e (records/crossings.csv, extracted core), with tran at each crossing's recorded vtune. tran read 122.47 to 122.49 GHz at fast_hot_low, ss_fast_passives and ff_slow_passives, and 120.56 GHz at slow_hot and 123.04 GHz at fast_cold, whose vtune stops at the end of its range. tran, pushing, pair and reference ran at all five, with vce_peak at most 1.71 V, stripe_peak at most 2.80 mA at ff_slow_passives, 6.7% under its 3 mA limit, the smallest mean base current 2.4 uA at fast_cold, supply pushing at most 1.44 GHz/V, pair decay at least 142 dB and reference decay at least 49.5 dB. startup read t90 of 0.64 to 1.13 ns at four crossings and gave no t90 at ss_fast_passives, where the kick run is still falling toward its final swing at the rows' 3.5 ns (design notes, tail overshoot after power-up). tuning stops at slow_hot and fast_cold, where the band is not covered. dcpower, held by the specification only at tt, read 54.9 to 72.0 mW at the five crossings, the most at fast_cold. The misses are listed in signoff/pending.

| reported figure | value | run |
|---|---|---|
| selected band code | 7 at tt, 7 at slow_cold, 4 at fast_hot | make sweep on commit 136e044, records/band_code.spice, extracted core |
| vtune for 122.5 GHz at the selected code | 658 mV at tt, 988 mV at slow_cold, 429 mV at fast_hot, where tran read 122.586, 122.589 and 122.471 GHz | the same make sweep |
| total range, f(code 7, 1.2 V) / f(code 0, 0.2 V) - 1 | 19.2% at tt (109.46 to 130.43 GHz) | the same make sweep, records/band_sweep.csv |
| S = d ln f / d ln Itail within a code | 0.028 (fast_cold, code 0) to 0.067 (ff_slow_passives, code 7) | the same make sweep, records/band_sweep.csv |
| base_current_min_ua, smallest mean base current of a core device | 5.6 uA at fast_hot, into the base at every corner | tran in the CI run above |
| f_settle_ns, frequency within 0.1% of its final value after power-up | 4.82 to 7.26 ns, the latest at slow_cold and -20 C | settle runs of make recorded on commit e5580df, records/recorded_runs.csv, extracted core |
| seed at 0.1 and 10 times its size, slow_cold | t90 moves by at most 0.068 ns, 0.83 of ln 10 growth time constants | seed runs of the same make recorded |
| frequency at code 4 and vtune 0.7 V from -20 to 85 C, change from 27 C | -0.55 to -0.07% at tt, -1.37 to +0.76% at slow_cold, -0.11 to +0.07% at fast_hot, against the plan's 1%, missed at slow_cold and 85 C (design notes, temperature drift over the plan's 1% at slow_cold) | make drift on commit e5580df, records/drift.csv, extracted core |
| frequency against tail current with the tail held | records/tail_table.csv and records/tail_table_slow_cold.csv (these benches hold the tail with an ideal source, so the law does not enter) | make records on an earlier law, extracted core |
| tank Q with the pair loaded, ring-down with the core unbiased | 2.1 to 2.4 from 0.3 to 20 mA | the same make records, records/tail_table.csv |
| base inductor attempt for more Q | 80 pH kept, see records/q_attempt.csv and the design notes | make q_attempt on an earlier law, extracted core |

band and tuning run with a 0.2 ps step, which reads the output frequency about 0.09% lower than the 0.1 ps step of tran (hand runs of the tt band point at code 4 and vtune 0.7 V, extracted core, design notes). Their margins and spans carry that offset.

The workers' own ngspice runs took 8,088 s of the run's CPU (the cpu_s files of the run): 192 band points at 24.6 s each, 33 tuning points at 23.2 s, 18 start-up runs at 23.7 s, 18 pushing points at 23.6 s, 3 tran runs at 59.2 s, 10 spur runs at 58.6 s, the model bench's 78 runs in 715 s, the pn bench's 9 runs in 80 s and the 3 tran runs of the band_dac fault in 185 s. The run was not repeated on eight cores.

## Running

Two commands set up the machine and run the whole circuit at tt, printing the output frequency and power, and then run the tests and the sign-off.

```
bash tools/setup.sh && make main
make check
```

`make main` builds the drawn core, runs the tran bench at tt and prints f_out_ghz and h2_dbm among its figures. `make check` runs the measurement tests with pytest, builds the drawn core with `make layout`, prints signoff/pending and runs `signoff run` on each configuration in signoff/: bowsprit_lo (the locked rows at tt, slow_cold and fast_hot), crossings (band at the five crossings), colpitts and tuning_pair (the drawn cells). A SIGNOFF FAIL in any of them fails the target. CI runs the same through .ci/run.

`signoff` is a tool that the project needs on the machine, next to ngspice with OSDI and the IHP SG13G2 kit under $PDK_ROOT. It judges every row of the specification over the corners. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds what is not met or not built yet.

`make records` rewrites records/tail_table.csv at tt, records/tail_table_slow_cold.csv at slow_cold and records/spread.csv. `make sweep` runs band at tt, slow_cold and fast_hot and at the five crossings, and writes the selected code of each corner into records/band_code.spice and its frequencies into records/band_sweep.csv. The selected code is the highest whose margin over 122.0 to 123.0 GHz is at least 1225 MHz, a 1% drift of the output, because the higher codes run the tail where the frequency moves most evenly with it. Where no code has that margin, it is the code of the largest margin. `python3 tools/records.py sweep --configuration CONFIG --corners NAME ...` runs the named corners of another configuration and adds or renews them, keeping the codes of every other corner in the record.

After the band runs, `make sweep` finds for each corner the vtune at which the recorded code puts tran's output at 122.5 GHz, and records it in millivolts beside the code, with the frequency that tran read there. The aim runs are the tran deck itself at that code and vtune (the aim bench, given both by `signoff sim --at aim_code=N --at aim_tune_mv=MV`). The first level is interpolated between the band's frequencies at 0.2, 0.7 and 1.2 V, and each next one steps from the run nearest 122.5 GHz, until a run lies within 100 MHz of it. Where the code cannot reach 122.5 GHz, as at slow_hot and fast_cold, the vtune stops at 0.2 or 1.2 V. The corners run side by side, one ngspice each. `make aim` repeats only this part from the recorded codes and band frequencies.

`make bad_inputs` runs the whole circuit at slow_cold and fast_hot with vtune at 0 V and at vdd, band2 held at 0.7 V, iref at 80 and 120 uA, and vdd at 1.35 and 1.65 V, and writes whether the oscillation holds and the output and stress figures of each case into records/bad_inputs.csv. `make drift` runs the fixed bench at -20, 27 and 85 C at tt, slow_cold and fast_hot, each corner keeping its process, passives and supply, and writes records/drift.csv. `make q_attempt` runs tank_q and tail_table at tt and pair at the three corners with the pair's base inductors at 80 to 360 pH, each value in a copy of the project under build/q_attempt so that spice/coils.spice is left as it is, and writes records/q_attempt.csv.

tran, spur, tuning, startup, seed, settle and drift run the code that records/band_code.spice holds under the name of the corner being run, which signoff passes as $SIGNOFF_CORNER, and tran and spur run at its recorded vtune. A corner with no code or vtune in the record fails with a message that names it, so a new corner needs a sweep first.

tools/workers.py runs these benches, band and pin_levels as parallel ngspice workers, one thread and one folder each, as many at a time as the CPU affinity allows. Each run holds one of that many slot files under build/slots while it runs, so the corners that signoff starts at once and their workers together never run more ngspice than there are cores. Each worker's folder keeps the run's CPU time in cpu_s beside run.log. On a shared machine, BOWSPRIT_WORKERS bounds the number of workers of one bench, for example `BOWSPRIT_WORKERS=2 signoff sim -j 1 signoff/bowsprit_lo.toml band --corner tt`.

Two more targets record runs that CI does not make. `make crossings` runs tran, tuning, startup, dcpower, pair and reference once at each of the five crossings of signoff/crossings.toml and writes every figure that they print into records/crossings.csv, one row per bench, corner and figure. A run that fails gets a row with its message, and the command exits non-zero once the record is written. `python3 tools/records.py crossings --benches dcpower` renews the rows of the named benches and keeps the others. The command stops before any run when a crossing has no code in records/band_code.spice, so the crossing part of `make sweep` comes first. `make recorded` runs the four benches below through signoff/bowsprit_lo.toml, the corners of each side by side, and writes their figures into records/recorded_runs.csv, and `python3 tools/records.py recorded --runs drift` renews one of them and keeps the others.

| run | corners | what it runs | main figures |
|---|---|---|---|
| seed | slow_cold | the three start-up runs with the seed current at 0.1, 1 and 10 times its size, each ending at 3.5 ns | t90_ns for each size, growth_ns, the time constant of the base swing from 1% to 10% of its final value, and move_share_max, the largest move of t90 as a share of ln 10 growth time constants |
| drift | fast_hot, slow_cold | a band point at the corner's recorded code and vtune 0.7 V, run for 20 ns | output frequency, second harmonic and tail current over whole periods from 2.5 to 2.75 ns and in the last 0.25 ns, and their changes f_drift_pct, h2_drift_db and tail_drift_pct |
| pin_levels | slow_cold, fast_hot | every band code at vtune 0.7 V with the pins at vdd and 0 V and at 1.08 and 0.2 V | tail current and frequency at each code and level, tail_error_steps and f_error_steps, the largest difference in units of the smaller step to a neighbouring code, and top_code, the code of the largest current at each level |
| settle | tt, slow_cold and fast_hot, each at -20 and 85 C | the low and high start-up runs, run on to 15 ns | f_settle_ns, the later of the two runs, and f_settle_ns_low and f_settle_ns_high |

## Blocks

Each block is one hand-written subcircuit in spice/, built from kit devices only (npn13G2, sg13_hv_nmos, sg13_hv_pmos, cap_cmim, rsil, rppd). spice/bowsprit_lo.spice only connects them. The coils are lumped inductances with the series resistance for Q = 15 at their working frequency, kept in spice/coils.spice outside the drawn core.

| block | file | contents |
|---|---|---|
| colpitts | spice/colpitts.spice, layout/colpitts.tcl | two npn13G2 Nx=4 per side, C1 and C2 in cap_cmim, 20 ohm rsil emitter DC paths, 100 ohm common-mode resistor at the tank centre tap, output DC block |
| tuning_pair | spice/tuning_pair.spice, layout/tuning_pair.tcl | npn13G2 Nx=10 pair, 100 ohm rppd base resistors, 60 fF base-emitter capacitors, filtered base bias |
| coils | spice/coils.spice | tank primary and tuning secondary with k = 0.7, emitter chokes, base inductors, collector choke, output line |
| vtoi | spice/vtoi.spice | rppd attenuator, source-degenerated hv PMOS pair, centring and temperature currents, exponential converter, hv NMOS tail sink held by a replica loop |
| band_dac | spice/band_dac.spice | two hv inverters per band pin, binary legs of 0.7, 1.4 and 2.8 cell units steered into the control node |
| core_bias | spice/core_bias.spice | npn input mirror for iref, the pref reference with its follower loop, npn replica that sets vbias, the VT cell with its start-up, and follower loops that drive the unit and scale gates |

The control law is exponential with an offset. The band legs, the centring current, the temperature current and the fine current are summed at the control node ctl, and 446 ohm of rsil between that node and an npn diode turns the sum into a voltage across a base-emitter pair, so the exponent device's current follows exp(R x I / VT). Half a cell unit is taken from that current before the replica loop multiplies it by 75 into the tail, so the tail is the exponential less about 0.45 mA. Above a few milliamperes the frequency is close to linear in the logarithm of the tail current, and below 2 mA it is close to linear in the current itself (records/tail_table.csv). With the offset, the tail's slope against vtune follows the tail plus 0.45 mA, which keeps the tuning gain within a factor of about 2.3 over a code at every corner, where the plain exponential gave 5 at fast_hot.

Every current into ctl comes from one VT cell in core_bias: two npn13G2 at a current-density ratio of 8 put VT ln 8 across 1.62 kohm of rsil, and the unit gate carries that current, 8.3 uA per unit at tt. A code step is 0.7 of a unit, so it moves the exponent by 0.7 x 446 ohm x ln 8 / (4 x 1.62 kohm), a ratio of resistors, at every corner and temperature. The fine pair's tail sources and the centring current are cell units too, and only the vtune part goes through rppd. A copy of the cell's large device across 1.62 kohm of rppd gives the scale gate, VT ln 8 / rppd, which feeds the anchor of the exponent, so the tail current follows absolute temperature, and seven scale units into ctl add a term that follows rsil over rppd and lifts the tail further at 85 C. The unit and scale gates are driven by npn followers inside loops like the pref loop, because the 34 uA of the cell would slew their 0.5 to 0.6 pF in tens of nanoseconds.

## Layout

colpitts and tuning_pair are drawn by short Magic Tcl scripts, layout/colpitts.tcl and layout/tuning_pair.tcl, from the kit's device generators. The npn13G2 devices are the kit's KLayout PCells, written flat by layout/npn.py and read into Magic after `gds readonly true`. Each cell is mirror-symmetric about its centre line, with both sides' transistors in the same orientation and the 61 GHz nodes on the top metals. `make layout` builds build/layout/colpitts.gds and build/layout/tuning_pair.gds, which are not committed, and `make pictures` redraws the two pictures below with layout/picture.py.

| colpitts, 51.2 x 30.3 um | tuning_pair, 48.8 x 38.6 um |
|---|---|
| ![colpitts layout](doc/colpitts_layout.png) | ![tuning_pair layout](doc/tuning_pair_layout.png) |

Both cells are signed off on their own by configurations of kind analog, signoff/colpitts.toml and signoff/tuning_pair.toml, with zero DRC errors in both kit decks, an LVS match, and one balance row each: the base capacitances of the two colpitts sides (colpitts_balance) and the emitter impedances of the two pair devices (emitter_balance) must agree within 1%. The planted layout fault tests/faults/colpitts_base_lead.patch draws side 2's base lead as a 20 um detour on Metal2, which passes DRC and LVS and is caught by colpitts_balance. In signoff/bowsprit_lo.toml and signoff/crossings.toml both cells carry their layout key, so every whole-circuit bench simulates their extracted netlists (capacitance only) in place of the schematics, which carry no estimated wire loads. The other blocks are simulated as schematics with estimated wire loads.

## Model

model/bowsprit_lo.sv is a real-number SystemVerilog model of the whole IP, which runs in Icarus Verilog. Its inputs are vtune in volts and the three band bits, and its outputs are the tail current, the output frequency and the second-harmonic power, with valid low when a band bit is unknown or the law has no solution. Every vtune level in the model and in this README is the voltage on the pin. It reads as the two halves of the circuit.

The law follows vtoi, band_dac and core_bias. The exponent x = x0 + X code + k1 vtune + k2 vtune^2 + k3 vtune^3 sums the band legs, the centring and temperature currents and the fine pair's current at ctl. The converter's output T solves ln T + rho1 T + rho2 T^2 = x, where rho1 and rho2 carry the compression of the exponent device at high current. The tail is T less the offset, held up by the floor sink through a smooth knee. The tank gives the output frequency and power as sixth-degree polynomials in ln(tail / 1 mA).

The model bench fits every parameter at the corner from block runs that it makes itself. The law runs are DC sweeps of vtune from 0 to 1.3 V in 10 mV steps at each of the eight codes, with core_bias, band_dac and vtoi loaded by the core, the tuning pair and the coils (benches/law.spice). The tank runs hold the tail of the core, the pair and the coils with an ideal current at twelve points spaced evenly in ln(tail) over the law's range (benches/tank.spice). The fitted parameters go to model/bowsprit_lo_tb.sv, a self-checking testbench, which compares every output of the model with the same equations evaluated in tools/model.py within 1e-6 and fails on a wrong value and on a band code that does not give an invalid output. The bench then runs the whole circuit over vtune 0.2 to 1.2 V in 0.2 V steps at the recorded code and prints f_error_pct, the largest frequency error of the model. tests/test_model.py runs the same testbench with two planted model bugs (tests/cases), which it must catch. The model's defaults are the tt fit at 27 C of records/model_parameters.csv.

`make model_maps` runs the law and tank runs alone (the model_fit bench) at tt, slow_cold and fast_hot at -20, 0, 27, 55 and 85 C, writes the fits into records/model_parameters.csv, and runs the model in Icarus over every code and vtune 0.2 to 1.2 V in 10 mV steps with each fit into records/model_maps.csv.

doc/datasheet.md is the IP's datasheet. `make plots` redraws its plots from the records with tools/plots.py, and `make envelope` renews records/startup_envelope.csv from the startup bench at tt.

bowsprit-lo has no logic, since its band pins are static, so it has no logic bench, no reset test and no OpenROAD flow.

## Ports

| port | direction | level |
|---|---|---|
| vdd | supply | 1.4 to 1.6 V |
| vss | ground | 0 V |
| vtune | input | 0.2 to 1.2 V, 12 kohm input resistance |
| band0, band1, band2 | input | static band code, band2 is the MSB, low at most 0.2 V, high at least 1.08 V |
| iref | input | 100 uA into the pin from a vdd-referred source |
| out | output | 122 to 123 GHz into 50 ohm, AC-coupled |

## Benches

Benches are plain ngspice decks in benches/ with one thread each. tools/workers.py runs the tran, spur, band, fixed, tuning and startup decks one point per worker, and writes into each worker's deck its band code, its vtune level, its reading window, the size of the seed and the levels of the band pins. Those values are stated once, in tools/post.py, which reads the same windows. Every whole-circuit bench sets vtune on the pin through 1 kohm, from a source that adds the drop of the current drawn by a copy of vtoi's attenuator (benches/pins.spice), drives the band pins at vdd and 0 V through 1 kohm, feeds iref from a vdd-referred source with 200 kohm output resistance, and loads out with 50 ohm. A gaussian noise current across the bases, sized to the tank's kT/C noise of 0.15 mV rms, lets the oscillation grow from the noise floor. Both of its records are written by tools/seed_burst.py as the pwl function of a B source, which sets no breakpoints. In startup it runs all the time from a 15 ns record (benches/seed_noise.spice). All other benches start from the operating point, where the core has its gain at once, and take only its first 0.5 ns (benches/seed_burst.spice), so no seed step lies in a reading window. Every deck sets 15 digits before it writes a waveform file, so that the short steps that ngspice takes at the breakpoints of a source print as distinct times, since the reader refuses a time that does not increase. tools/post.py turns the waveform files into figures, tests/test_measure.py tests it, tests/test_workers.py tests the workers and the code record, tests/test_records.py tests the crossing and recorded-run records, and tests/test_model.py, tests/test_pn.py, tests/test_bad_inputs.py and tests/test_plots.py test the model bench, the phase-noise estimate, the bad-input record and the datasheet plots.

| bench | what it runs | figures |
|---|---|---|
| tran | whole circuit at the corner's recorded band code and the vtune recorded for 122.5 GHz, with a 0.1 ps step, read from 1.5 to 4 ns | h2_dbm, drift_db, vce_peak_v, vbe_reverse_v, stripe_peak_ma, f_out_ghz, base_current_min_ua |
| spur | the tran deck at tt's recorded code and vtune, once for each of ten fixed-seed mismatch samples | h1_rejection_db |
| band | every band code at vtune 0.2, 0.7 and 1.2 V, with a 0.2 ps step, read from 2.5 to 2.75 ns, 24 points as parallel workers, each from its own operating point | cover_mhz, span_min_pct, step_max_pct, f_mid_ghz, code, code_margin_mhz, tail_move_pct, tail_stripe_max_ma (the largest tail over the pair's 20 emitter stripes) |
| pushing | two band points at the corner's recorded code and vtune, one at the corner's vdd and one 50 mV above it, or below it where vdd is 1.6 V, at -20, 27 and 85 C | pushing_ghz_per_v, pushing_signed_ghz_per_v, tail_pushing_pct_per_v, f_low_supply_ghz, f_high_supply_ghz |
| tuning | the corner's recorded code at vtune 0.2 to 1.2 V in 0.1 V steps, read as band, eleven points as parallel workers | rise_min_mhz, kv_ratio, p_min_dbm, p_var_db, tail_move_pct |
| startup | vdd and iref stepped from 0 with 50 ps edges at the corner's recorded code and both ends of vtune, and once more with a common-mode kick at 0.6 ns, at -20 and 85 C, with a 0.2 ps step, three parallel workers, each run ending with the rows at 3.5 ns | t90_ns, h1_rejection_db, base_phase_error_deg, vbias_t90_ns, pref_t90_ns, tail_gate_t90_ns |
| dcpower | band code 7 and vtune 1.2 V, average supply power and pin level from 2 to 4 ns | pdc_mw, vtune_pin_v |
| pair | a differential kick and, 0.5 ns later, a common-mode kick into the unbiased core with the pair on its real tail, after one power-up at code 0 and 0.2 V and one at code 7 and 1.2 V | decay_db |
| model | the law runs, the tank runs and the model in Icarus (see below), and the whole circuit at the corner's recorded code at vtune 0.2 to 1.2 V in 0.2 V steps, read as band | f_error_pct, law_fit_pct, tank_fit_pct and the model's parameters |
| pn | a band point at the corner's recorded code and vtune, .ac and a ring-down of the tank with the core unbiased on an ideal tail at that point's current, and .noise of the biased core from the plain DC solution | pn_1mhz_dbc, q_tank, swing, psig, noise_factor, f0, pn_plain_tank_dbc |
| model_fit | the law and tank runs of the model bench alone, for make model_maps only | the model's parameters |
| bad_inputs | the tran deck at slow_cold or fast_hot with each input outside its operating range, for make bad_inputs only | whether the oscillation holds, f_out_ghz, h2_dbm, vce_peak_v, vbe_reverse_v, stripe_peak_ma |
| fixed | the band deck at code 4 and vtune 0.7 V at any corner, one worker, for make drift only | f_out_ghz, h2_dbm, itail_ma, tail_move_pct |
| aim | the tran deck at the code and vtune given by `--at`, for make sweep only | as tran |
| settle | the low and high start-up runs on to 15 ns, for make recorded only | f_settle_ns |
| tail_table, tank_q, spread | core, pair and coils on an ideal fixed tail current from 0.3 to 20 mA, for make records only | f, power, swing, mean emitter current and lowest collector current of each pair device, and ring-down Q against tail current |

The lowest collector current of the tuning pair in tail_table includes the displacement current of the base-collector junction, so it reads a little below zero where a device turns off at the trough of each period.

Two figures are reported without a row. f_settle_ns, from the settle runs of make recorded, is the time from the supply step until the output frequency, taken period by period from the rising crossings of the differential base voltage, comes within 0.1% of its final value and stays there, the later of the low and high runs. The final value is the mean over the last tenth of the 15 ns run, since the devices keep heating long after the rows' 3.5 ns. base_current_min_ua is the smallest mean base current of the four core devices over whole periods of the tran reading window, counted positive into the base, so a negative value means that avalanche drives the base bias.
