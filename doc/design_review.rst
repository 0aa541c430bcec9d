Design review of the plan
=========================

DR-1 to DR-10 come from a review of the plan before design work began, worked on paper against the specification and the kit's model files. SR-1 to SR-3 come from a second reading of the plan, also without simulation. The table keeps each failing case, its severity, the fix, and the run that covers it. "In place" means the run exists in this revision and is part of ``signoff run``. "With the corners" means it arrives when corners and mismatch are closed on the schematic.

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
     - Still open and listed: records/spread.csv gives 16.5% from slow_hot (112.1 GHz) to fast_cold (130.7 GHz), which needs 19.4% of total range against the 16.9% built. Band rows at those crossings come with the corners.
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
