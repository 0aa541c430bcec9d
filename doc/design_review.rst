Design review of the plan
=========================

DR-1 to DR-10 come from a review of the plan before design work began, worked on paper against the specification and the kit's model files. SR-1 to SR-3 come from a second reading of the plan, also without simulation. DR-11 to DR-14 come from a review of the revised frequency plan against the first cut's records. CR-1 to CR-12 are faults that the corner, crossing and layout runs of the revised law and the CI runs found. LR-1 to LR-3 come from a review of the supply-independent law by a reviewer who had no part in it, given only the specification and the law's netlists, who reported only faults shown by a failing run. The table keeps each failing case, its severity, the fix, and the run that covers it. "In place" means the run exists in this revision and is part of ``signoff run``. "With the corners" means it arrives when corners and mismatch are closed on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covering run
   * - DR-1
     - A 16 mA tail sink at 0.2 V of drain voltage has several picofarads on its gate. Fed from a diode at low codes it settles in 2 to 4 ns, so a reading taken early sees a low frequency that can pass band_cover.
     - high
     - The sink gate is driven by an npn shunt against a 400 ohm pull-up with about 1.8 mA of standing current, inside a replica loop. Every band and tuning point starts from its own operating point, so no reading waits for a control step. The tail current must not drift by more than 0.1% between the halves of each reading window.
     - In place: band and tuning average the tail current over whole periods in each window and print tail_move_pct, held to 0.1% by the rows tail_settled_band and tail_settled_tuning. From its operating point the tail node follows the core's self-heating and holds within 0.1% from 2.5 ns, where the windows start.
   * - DR-2
     - vbias charged from 100 uA alone takes several nanoseconds at slow_cold, so start-up misses 2 ns. Any mirror gate fed by a small current and loaded by wide gates does the same.
     - high
     - Every bias node is budgeted at 0.5 ns of C dV / I. The reference is scaled up through staged mirrors and the vbias replica is fed from vdd.
     - In place: startup steps vdd and iref from 0 with 50 ps edges and prints the 90% times of vbias and pref. The tail gate is printed from vtoi's own node.
   * - DR-3
     - The netlist is exactly symmetric and the supply step is common mode, so the differential mode grows from solver error and t90 measures the solver.
     - high
     - Every whole-circuit bench runs a gaussian noise current from a fixed seed across the bases, sized to the tank's kT/C noise of 0.15 mV rms, never larger. A run without oscillation fails.
     - In place for the seed and the failing run. The seed at 0.1, 1 and 10 times its size at slow_cold comes with the corners.
   * - DR-4
     - The centres of slow_cold and fast_hot lie 11 to 14% apart, but the plan budgeted 13% of total range with only three codes above the typical point.
     - high
     - Total range at least 16% or the measured spread plus 2.82%, with the typical centre in the middle. RB is rsil.
     - In place: make records writes records/spread.csv with the tail fixed at 4 mA, 9.0% between slow_cold and fast_hot. The total range at tt is 16.9% (records/band_sweep.csv), and band covers the window at all three corners.
   * - DR-5
     - The emitter inductance law was off by two and left out the 1/gm real part, so tank Q falls at the ends of the current range and the pair switches at the working swing.
     - high
     - Plan the tuning from a recorded table of frequency and tank Q against tail current at oscillation amplitude.
     - In place: make records writes records/tail_table.csv. The Q column is a small-signal ring-down with the core unbiased and reads 2.0 to 2.5, below the first plan's budget of 5 (see the design notes and DR-14).
   * - DR-6
     - Equal binary steps on the emitter-inductance law make df/dItail vary 3:1 to 40:1, so steps run from 2% to 0.3% and spans from 10% to 0.8%.
     - high
     - Band code and vtune are summed ahead of one shaping stage in vtoi. With 60 fF added across each pair junction the frequency follows the logarithm of the tail current, so the stage is an exponential converter and frequency steps are near equal.
     - In place: band tabulates every step and span, and tuning prints kv_ratio.
   * - DR-7
     - The band run was 16 minutes and read its first point before start-up could finish. Self-heating moves for 5.4 ns after power-up.
     - medium
     - Every run but startup starts from the operating point with the seed and reads after growth and settling. band and tuning run their points as parallel workers, one thread and one folder each.
     - In place: the CPU time per simulated ns, the longest run and the CI time are in the README. The 20 ns drift runs come with the corners.
   * - DR-8
     - With PMOS legs from vdd, a band pin cannot drive the switch, and at 1.6 V a 1.08 V high level leaves an off switch leaking.
     - medium
     - Each pin is buffered by two hv inverters from vdd.
     - Pins at 1.08/0.2 V against vdd/0 V at slow_cold and fast_hot come with the corners.
   * - DR-9
     - A pair bench with the tuning pair and coils alone misses the core's capacitances and the real tail node, so it can pass while the whole circuit shows a stray tone.
     - medium
     - pair kicks the unbiased colpitts, the tuning pair on its real vtoi tail, and the coils, in both modes at both ends of the tail current.
     - In place: pair at every corner. The check of the tran spectrum for other tones comes with the corners.
   * - DR-10
     - One Nx=8 device per side at 7 mA peaks at 3 to 5 mA per emitter stripe, over the 3 mA limit.
     - medium
     - Two instances per side. They are Nx=4 rather than Nx=6, because the smaller junction capacitance raised the tank frequency and the output power by about 4 dB, and the peak stays under 3 mA per stripe.
     - In place: tran prints stripe_peak_ma, held to 3 mA by the row stripe_peak. The worst is 2.91 mA at fast_hot, a thin margin that the corners must keep.
   * - SR-1
     - The range was sized for slow_cold and fast_hot only, where process and temperature offset each other. A slow part at 85 C lies about 2.7% lower, and a fast part at -20 C higher.
     - high
     - Measure the spread also at slow and hot and at fast and cold, and size the total range to the largest.
     - In place: signoff/crossings.toml runs band at slow_hot, fast_cold and the other three crossings in CI. slow_hot and fast_cold still miss band_cover and are listed, after three recorded attempts (DR-12 and the design notes).
   * - SR-2
     - Each side is a complete Colpitts oscillator, so the core can start in the in-phase mode and a start-up row that only measures t90 would still pass.
     - high
     - 100 ohm between the tank centre tap and vbias damps the in-phase mode. startup fails unless it ends with the bases in antiphase and the fundamental 20 dB below the second harmonic, and a third startup run adds a common-mode kick to the biased core.
     - In place: rows startup_mode and startup_antiphase. Without the 100 ohm the core does start in phase near 72 GHz (design notes).
   * - SR-3
     - Start-up was run at one code, but a slow or fast part uses a code near 7 or 0, where the tail gate has further to go.
     - medium
     - Run startup at each corner's recorded code at both ends of vtune and report the worse t90.
     - In place: tran, startup and tuning take each corner's code from records/band_code.spice by the corner's name.
   * - DR-11
     - A ratio-set exponent step removes only the rsil part of the step spread. S = d ln f / d ln Itail runs from 4.9 to 12.4 %/unit across corners and crossings, so a step of 0.1735 reaches 2.15% at ff_slow_passives.
     - high
     - Every current into the control node but the vtune part comes from one VT cell as cell units of VT ln 8 / rsil, so a code step moves the exponent by 446 ohm x ln 8 / (4 x 1.62 kohm) at every corner and temperature. The step is sized from the largest S found.
     - In place: band holds code_step to 1.5% at the three corners (signoff/bowsprit_lo.toml) and at the five crossings (signoff/crossings.toml). make sweep records the tail current at every point and S for every code in records/band_sweep.csv. The largest step is 1.23% at ff_slow_passives (attempt 2).
   * - DR-12
     - With a smaller step the total exponent must still reach from the fastest centre down to 122 GHz and from the slowest up to 123 GHz, which needs at least 2.45 units.
     - high
     - The exponent grows to about 3.2 units through a 446 ohm span resistor and a fine mirror of 2, carried mostly by the fine pair, so spans reach 10 to 12% at tt.
     - In place: band_cover at every corner and crossing. The three corners are met. slow_hot and fast_cold miss after three recorded attempts, because the fast_cold tank bottoms out near 123 GHz and the slow_hot top would need about 70 mW at tt (design notes). Listed in signoff/pending.
   * - DR-13
     - The fine pair's standing current still crossed the span resistor from pref, and the lowest tail at slow_cold fell below the 1 mA to which the pair had been shown to conduct.
     - high
     - The fine pair's tail sources, the centring current and the band units all come from the VT cell. The anchor is VT ln 8 across rppd, and a temperature term of seven rppd units lifts the tail at 85 C, which held the frequency at a fixed code within the drift record's figures.
     - In place: band's f_mid_ghz at every corner and crossing in records/band_sweep.csv. The tail table below 1 mA at slow_cold is in the characterisation records (make records).
   * - DR-14
     - A loaded tank Q of 4 cannot be bought with the pair's current inside 60 mW.
     - medium
     - The Q budget is the first cut's 2.0 or more. More Q was sought from larger base inductors, with the pair's decay kept at every corner.
     - Recorded attempt in the characterisation records (make records) and the design notes. pair_stable holds at every corner.
   * - CR-1
     - With the VT cell in core_bias, gmin and source stepping did not converge on the whole circuit at several corners and codes, so a band run stopped.
     - high
     - A 1 Mohm trickle removes the cell's zero-current state, and every bench takes its operating point from a 50 ns power-up transient (optran).
     - In place: every bench at every corner and crossing of the sign-off runs.
   * - CR-2
     - The VT cell's start-up transistor lost its gate drive once the trickle lifted vb, so at slow_cold the cell stayed at 0.7 uA after power-up and the pair was cut off at every code.
     - high
     - The start-up transistor pulls the cell gate to vss, and a 36 kohm load holds its gate near 0.2 V once the cell runs.
     - In place: startup reports unit_t90_ns and scale_t90_ns at every corner and both temperature ends, and band at slow_cold.
   * - CR-3
     - The unit and scale gates, 0.5 to 0.6 pF each, were charged by the 34 uA of the cell, so the law took about 15 ns to settle after power-up at slow_cold.
     - high
     - Each gate is driven by an npn follower inside a loop like the pref loop, fed from a copy of the cell's device.
     - In place: startup's t90, scale_t90_ns and f_settle_ns at every corner, and the row reference_stable, which kicks the cell and its loops.
   * - CR-4
     - The extracted colpitts names its parallel core devices by number, so tran's probes by schematic name would find nothing.
     - medium
     - tools/workers.py maps each schematic name onto the extracted device on the same nets.
     - In place: tests/test_workers.py, and tran at every corner on the extracted core.
   * - CR-5
     - A layout slip that keeps connectivity, such as one base lead drawn long on a lower metal, passes LVS while it unbalances the core.
     - medium
     - signoff/colpitts.toml holds the base capacitances of the two sides within 1% of each other (colpitts_balance), and signoff/tuning_pair.toml does the same for the emitters (emitter_balance).
     - In place: the planted fault tests/faults/colpitts_base_lead.patch is caught by colpitts_balance.
   * - CR-6
     - At fast_hot the recorded code ran the tail from 0.8 to 3.5 mA, where the tank's frequency is close to linear in the tail current, so the exponential law's tuning gain rose five times over the code.
     - high
     - Half a cell unit is taken from the exponent's output, so the tail's slope follows the tail plus about 0.3 mA. The fine diode is four times wider, which stops the fine current steepening. The recorded code is the highest whose margin covers a 1% drift.
     - In place: gain_ratio at the three corners (tuning), and code_step at the five crossings (band in signoff/crossings.toml).
   * - CR-7
     - With the offset, the tail is cut off at the lowest codes and vtune at ff and -20 C, and with no pair current the core does not oscillate.
     - high
     - A floor of 38 cell units at the tail keeps the pair conducting, and the offset grew to one unit so that the law above the floor is unchanged.
     - In place: band at every code of the five crossings in CI, which fails on a point that does not oscillate.
   * - CR-8
     - The whole CI took 41 minutes against the 30 minutes aimed at. The 18 start-up runs, 15 ns each with the step held to 0.05 ps, took a third of the CPU, and a seed breakpoint every 1 ps made each band point a fifth slower.
     - medium
     - The kick run ends with the start-up rows at 3.5 ns. The benches that start from their operating point take a 0.5 ns seed burst from a fixed record, and the repeated MOS units of band_dac and core_bias are one device each. A 4 ps seed hold, a 0.1 ps start-up step, shorter settling runs, a coarser band step, a shorter optran, a looser reltol and a kicked band start were tried and dropped (design notes).
     - CI took 38 minutes on commit 6d938b8, against 43 before. Continued in CR-11.
   * - CR-9
     - The pair bench stopped at fast_cold at its first time point, and startup at ss_fast_passives gave no t90 (make crossings).
     - medium
     - The pair's power-up transient starts with a 1 ps step. The start-up miss comes from the law's loops settling after power-up and was traced but not mended.
     - pair runs at all five crossings (records/crossings.csv). The start-up miss is listed in signoff/pending.
   * - CR-10
     - tran ran at the recorded code with vtune at 0.7 V, which the code's fine range can put anywhere near the band, so the main transient read 121.17, 116.98 and 125.24 GHz at tt, slow_cold and fast_hot, and every transistor row and the mismatch run were read outside 122 to 123 GHz.
     - high
     - make sweep finds, from runs of the tran deck, the vtune at which the recorded code puts the output at 122.5 GHz, and records it beside the code. tran and spur run there. A code that cannot reach 122.5 GHz stops at the end of vtune.
     - In place: the row output_in_band holds tran's f_out_ghz within 122.0 to 123.0 GHz at tt, slow_cold and fast_hot, and make main prints it. The aim's search is tested in tests/test_workers.py.
   * - CR-11
     - CI took 16,100 s of CPU, so a two-core machine needed 125 minutes, past the 120 minutes after which a run does not land, and signoff's corners and the workers together ran three simulations per core.
     - high
     - The 15 ns start-up runs moved to make recorded, every ngspice run of the workers holds one of as many slot files as the CPU affinity allows, and band and tuning run at a 0.2 ps step with a 50 ps power-up step and a seed burst that sets no breakpoints (design notes, CI on a two-core machine).
     - Not closed. The clean-clone CI run of commit ee38e69 took 7,784 s of CPU and 19.3 minutes on 8 cores, and 73.0 minutes on two, and that of commit 99c5b6d 8,010 s and 20.0 minutes. The two-core run of commit 37ba5b7 took 164.9 minutes and 19,198 s, and its band bench at fast_cold in crossings ran past signoff's 30-minute time-out (README). ci_time stays in signoff/pending.
   * - CR-12
     - dcpower at tt read 62.54 mW with 1.2 V on the vtune pin, because every bench had set 1.2 V behind 1 kohm, 1.108 V on the pin.
     - high
     - Levels set on the pin. The vbias replica in core_bias runs at half its feed current and size, and the pref follower's pull-down at 1.2 kohm (design notes, DC power over its limit with vtune on the pin).
     - dc_power and dc_power_pin. signoff sim of dcpower reads 59.40 mW at tt (extracted core).
   * - LR-1
     - startup at slow_cold read t90 of 2.24 ns at -20 C and 2.04 ns at 85 C against 2 ns, and at ss_fast_passives the kick run gave no t90 (signoff sim of startup, extracted core, before the cascode start-up). The currents sunk from ctl arrived after those sourced into it, so ctl rose to 0.867 V against 0.786 V and the sink gate climbed.
     - high
     - The cascode gate is pulled down at power-up and the pref hold has a zero (design notes, start-up slowed by the cascode gate).
     - startup and startup_margin at the three corners and both temperature ends. make crossings on commit 001374e reads 0.64 to 1.13 ns at four crossings, and ss_fast_passives still gives no t90 (signoff/pending).
   * - LR-2
     - With code 7 and vtune 1.2 V the tail overshot to 61.7 to 64.0 mA at tt, slow_cold, fast_cold, fast_hot and ss_fast_passives after power-up, up to 3.2 mA per pair stripe against 3 mA, for 0.1 to 0.5 ns (15 ns start-up runs, extracted core).
     - high
     - Not mended. After the cascode start-up the peak at tt reads 70.5 mA, and three attempts did not lower it (design notes, tail overshoot after power-up).
     - None. No row reads the transient tail, and signoff/pending carries it. pair_stripe_current holds the settled tail of every band point.
   * - LR-3
     - band_cover at fast_cold reads -948.5 MHz, because the floor holds codes 0 to 5 at 0.536 mA at vtune 0.2 V, so no code reaches below 122.95 GHz (signoff sim of band at fast_cold).
     - medium
     - None beyond the listed miss, which three recorded attempts left out of reach (design notes, range short at the slow and hot and the fast and cold crossings).
     - band at fast_cold in CI, listed in signoff/pending.
