# bowsprit-lo datasheet

bowsprit-lo is a 122 GHz signal source in IHP SG13G2 for a wearable vital-sign radar. A differential Colpitts pair oscillates at half the output frequency, and its second harmonic is taken from the joined collectors into a 50 ohm load. The tank has no varactor. Its coil is the primary of a 1:1 transformer whose secondary is loaded by the emitters of a base-degenerated npn13G2 tuning pair. The emitter impedance of that pair is inductive and falls as its tail current rises, so the frequency follows the tail current. A control law in vtoi turns the fine input vtune and the static 3-bit band code into that current. Every current into the law's control node comes from one VT-proportional cell, so a code step moves the exponent of the law by a ratio of resistors at every corner and temperature.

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

The coils and the transformer are lumped models with Q = 15, outside the drawn core. The drawn core is colpitts and tuning_pair, shown in the layout pictures at the end.

## Operation

vdd and iref are applied together. The oscillation grows from noise and reaches 90% of its final amplitude within the start-up time below, and the frequency then settles as the law's loops and the devices' self-heating settle. The band pins are static. They are set before power-up and are not changed while the source runs, since no run covers a code change during oscillation. vtune then tunes the output within the selected code.

The code that covers 122.0 to 123.0 GHz differs between corners, so it must be chosen for each part. The IP holds no search for it, and the system around the source must choose the code as well as drive vtune. The recorded sweep (make sweep) chooses the highest code whose margin over the band covers a 1% drift of the output, and finds the vtune at which the main transient reads 122.5 GHz with that code.

| corner | code | vtune for 122.5 GHz | output frequency there |
|---|---|---|---|
| tt | 7 | 658 mV | 122.586 GHz |
| slow_cold | 7 | 988 mV | 122.589 GHz |
| fast_hot | 4 | 429 mV | 122.471 GHz |
| slow_hot | 7 | 1200 mV, end of range | 120.564 GHz, below the band |
| fast_cold | 5 | 200 mV, end of range | 123.037 GHz, above the band |
| fast_hot_low | 4 | 451 mV | 122.485 GHz |
| ss_fast_passives | 7 | 398 mV | 122.465 GHz |
| ff_slow_passives | 7 | 947 mV | 122.486 GHz |

These come from make sweep on commit 136e044 (records/band_code.spice, extracted core), where the output frequency is that of the tran bench at the recorded code and vtune. At slow_hot and fast_cold no code covers the band, as the electrical characteristics below state.

## Ports and operating conditions

| port | direction | range | function |
|---|---|---|---|
| vdd | supply | 1.4 to 1.6 V | the only supply |
| vss | ground | 0 V | ground |
| vtune | input | 0.2 to 1.2 V | fine tuning, a higher level gives a higher frequency, 12 kohm input resistance to vss through the rppd attenuator |
| band0, band1, band2 | input | low at most 0.2 V, high at least 1.08 V and at most vdd | static band code, band2 is the MSB, a higher code gives a higher frequency |
| iref | input | 100 uA into the pin | reference current from a vdd-referred source, the pin sits near 0.8 V on an npn diode |
| out | output | into 50 ohm | second harmonic of the core, AC-coupled |

The operating temperature is -20 to 85 C. The benches set vtune on the pin through 1 kohm, drive the band pins through 1 kohm, feed iref from a source with 200 kohm output resistance, and load out with 50 ohm. Every vtune level here is the voltage on the pin. With the band pins at their logic limits instead of vdd and 0 V, the tail current at every code moved by at most 0.00007 of a code step and the frequency by at most 0.00023 of a step at slow_cold and fast_hot (pin_levels of make recorded on commit e5580df, records/recorded_runs.csv, extracted core).

## Absolute ratings

make bad_inputs ran the whole circuit on commit 37ba5b7 with one input at a time outside its range, at slow_cold and fast_hot, each at the corner's recorded code and vtune (records/bad_inputs.csv, extracted core). Each case is a transient from the operating point, read from 1.5 to 4 ns as the tran bench reads it, so the figures are those of steady oscillation and not of the power-up step.

| case | applied | corner | output frequency | output power | peak Vce | peak stripe current |
|---|---|---|---|---|---|---|
| recorded | inputs in range | slow_cold | 122.589 GHz | -5.77 dBm | 1.491 V | 2.243 mA |
|  |  | fast_hot | 122.471 GHz | -6.71 dBm | 1.687 V | 2.384 mA |
| vtune_zero | vtune at 0 V | slow_cold | 105.200 GHz | -8.29 dBm | 1.479 V | 2.010 mA |
|  |  | fast_hot | 119.714 GHz | -9.43 dBm | 1.646 V | 2.178 mA |
| vtune_vdd | vtune at vdd | slow_cold | 126.690 GHz | -4.74 dBm | 1.505 V | 2.383 mA |
|  |  | fast_hot | 138.311 GHz | +2.00 dBm | 1.933 V | 4.129 mA |
| band2_half | band2 at 0.7 V | slow_cold | 122.589 GHz | -5.77 dBm | 1.491 V | 2.243 mA |
|  |  | fast_hot | 122.471 GHz | -6.71 dBm | 1.687 V | 2.384 mA |
| iref_low | iref at 80 uA | slow_cold | 122.602 GHz | -7.92 dBm | 1.464 V | 1.834 mA |
|  |  | fast_hot | 122.955 GHz | -8.70 dBm | 1.661 V | 2.000 mA |
| iref_high | iref at 120 uA | slow_cold | 122.485 GHz | -4.28 dBm | 1.514 V | 2.600 mA |
|  |  | fast_hot | 121.977 GHz | -5.19 dBm | 1.712 V | 2.757 mA |
| vdd_low | vdd at 1.35 V | slow_cold | 122.497 GHz | -6.15 dBm | 1.435 V | 2.170 mA |
|  |  | fast_hot | 122.204 GHz | -8.17 dBm | 1.417 V | 2.141 mA |
| vdd_high | vdd at 1.65 V | slow_cold | 122.975 GHz | -4.61 dBm | 1.759 V | 2.466 mA |
|  |  | fast_hot | 122.523 GHz | -6.50 dBm | 1.741 V | 2.422 mA |

Every case kept oscillating, and no base-emitter junction of the core or the tuning pair was driven into reverse. The peak collector-emitter voltage stayed well under the 3.8 V BVCBO of npn13G2 (SG13G2 process specification, section 3.1), which is the limit that applies because the base bias holds the bases at low impedance. band2 at 0.7 V was still read as set at both corners.

The same specification allows at most 3 mA per emitter stripe. With vtune at vdd, fast_hot drives the core over that rule (case vtune_vdd above), so the vtune rating must stop below vdd at fast_hot. The runs do not show where. At fast_hot the stripe current has been read with vtune at 0 V, at the recorded vtune and at vdd only, so no run shows either that the top of the operating range keeps the rule there. At slow_cold vtune at vdd stays within it. iref at 120 uA brings fast_hot within 9% of the rule, so no run covers iref above that.

These runs are the only ones outside the operating range. No run covers ESD, latch-up or ageing.

## Electrical characteristics

The corners are those of the specification's sign-off, and the crossings are the further combinations that its ranges allow.

| corner | process | vdd | temperature | resistors and capacitors | hbt |
|---|---|---|---|---|---|
| tt | tt | 1.5 V | 27 C | typical | typical |
| slow_cold | ss | 1.4 V | -20 C | wcs | wcs |
| fast_hot | ff | 1.6 V | 85 C | bcs | bcs |
| slow_hot | ss | 1.4 V | 85 C | wcs | wcs |
| fast_cold | ff | 1.6 V | -20 C | bcs | bcs |
| fast_hot_low | ff | 1.4 V | 85 C | bcs | bcs |
| ss_fast_passives | ss | 1.4 V | -20 C | bcs | wcs |
| ff_slow_passives | ff | 1.6 V | 85 C | wcs | bcs |

Every figure comes from the extracted core, which means that colpitts and tuning_pair were simulated from their extracted layouts (capacitance only) and the other blocks from their schematics with estimated wire loads. Every run below set vtune on the pin. The runs are named as follows.

| run | what it is |
|---|---|
| CI | the run of .ci/run on a clean clone of commit 37ba5b7, with `signoff run` of bowsprit_lo at the three corners, and `signoff run` of crossings at the five crossings on the same clone on eight cores, since the band bench at fast_cold timed out in the two-core run (README) |
| crossings | make crossings on commit 001374e, the benches other than band run once at each crossing (records/crossings.csv) |
| bad_inputs | the recorded case of make bad_inputs on commit 37ba5b7 (records/bad_inputs.csv) |
| sweep | make sweep on commit 136e044 (records/band_sweep.csv) |
| recorded | make recorded on commit e5580df (records/recorded_runs.csv) |
| drift | make drift on commit e5580df (records/drift.csv) |
| records | make records on an earlier law, whose benches hold the tail with an ideal source so that the law does not enter (records/spread.csv) |

Typical is the figure at tt. Min and max are the extremes over the three corners and the crossings wherever a run reads them, each with its corner. "At tt" marks an extreme that is the typical figure itself, and a dash marks a figure that no run gives. The name in parentheses is the row of the sign-off that holds the figure.

| parameter | condition | min | typical | max | unit | runs |
|---|---|---|---|---|---|---|
| band cover margin (band_cover) | best code over 122.0 to 123.0 GHz, vtune 0.2 to 1.2 V | -2588 (slow_hot) | 7425 | at tt | MHz | CI |
| fine-tuning span (fine_span) | smallest over the codes, as a share of the centre | 5.63 (fast_cold) | 13.01 | 13.66 (slow_cold) | % | CI |
| code step (code_step) | largest between adjacent codes at vtune 0.7 V | 0.78 (slow_hot) | 0.95 | 1.19 (ff_slow_passives) | % | CI |
| total range | f(code 7, 1.2 V) / f(code 0, 0.2 V) - 1, from 109.46 to 130.43 GHz at tt | - | 19.2 | - | % | sweep |
| centre frequency, untrimmed | tail held at 4 mA by an ideal source, core, pair and coils alone, 17.57% spread over the lowest | 110.996 (slow_hot) | 120.664 | 130.499 (fast_cold) | GHz | records |
| frequency rise (monotonic) | smallest rise per 0.1 V of vtune at the recorded code | 684 (fast_hot) | 1042 | 1196 (ff_slow_passives) | MHz | CI, crossings |
| tuning gain ratio (gain_ratio) | largest over smallest tuning gain at the recorded code | 1.75 (ff_slow_passives) | 1.85 | 2.46 (slow_cold) | | CI, crossings |
| output power (output_typical) | second harmonic at the recorded code and vtune | -9.46 (slow_hot) | -4.75 | -2.35 (ff_slow_passives) | dBm | CI, crossings |
| output power in band (power_min) | lowest from 122 to 123 GHz at the recorded code | -9.00 (ss_fast_passives) | -4.97 | -2.49 (ff_slow_passives) | dBm | CI, crossings |
| power flatness (power_flat) | variation from 122 to 123 GHz at the recorded code | 0.26 (ff_slow_passives) | 0.35 | 0.78 (fast_hot_low) | dB | CI, crossings |
| output steadiness (output_steady) | change of the second harmonic between the last two windows | 0.0001 (slow_hot) | 0.004 | 0.016 (ss_fast_passives) | dB | CI, crossings |
| fundamental rejection (fundamental_rejection) | second harmonic over fundamental, worst of 10 fixed-seed mismatch samples at tt | 28.4 | - | - | dB | CI |
| start-up time (startup, startup_margin) | supply step with 50 ps edges to 90% of the final output amplitude, worse of -20 and 85 C at the corners and the crossing's own temperature at the crossings | 0.64 (fast_hot) | 0.74 | 1.13 (slow_cold at 85 C, and slow_hot) | ns | CI, crossings |
| start-up mode (startup_mode) | second harmonic over fundamental at the end of every start-up run, worst over the three corners | 50.7 | - | - | dB | CI, crossings |
| start-up antiphase (startup_antiphase) | distance of the bases from antiphase at the end of every start-up run, worst over the three corners | - | - | 0.023 | degree | CI, crossings |
| frequency settling | from the supply step to within 0.1% of the final frequency, later of the low and high vtune runs, at -20 and 85 C | 4.82 (fast_hot, -20 C) | 5.87 | 7.26 (slow_cold, -20 C) | ns | recorded |
| temperature drift | frequency change from 27 C over -20 to 85 C at code 4 and vtune 0.7 V | -1.37 (slow_cold, 85 C) | -0.55 to -0.07 | +0.76 (slow_cold, -20 C) | % | drift |
| supply pushing (supply_pushing) | output-frequency change per volt of supply at the recorded code and vtune, at -20, 27 and 85 C at the corners | 0.82 (tt, -20 C) | 1.16 | 1.68 (tt, 85 C) | GHz/V | CI, crossings |
| DC power (dc_power) | code 7 and vtune 1.2 V, not run at slow_cold and fast_hot | 54.9 (fast_hot_low) | 59.4 | 72.0 (fast_cold) | mW | CI, crossings |
| pair stripe current (pair_stripe_current) | largest tail current of the band points over the pair's 20 emitter stripes | 0.57 (ff_slow_passives) | 0.82 | 1.14 (slow_hot) | mA | CI |
| peak Vce (vce_peak) | core transistors at the recorded code and vtune | 1.38 (slow_hot) | 1.62 | 1.71 (fast_cold) | V | CI, crossings |
| peak stripe current (stripe_peak) | per emitter stripe of the core transistors | 1.91 (slow_hot) | 2.45 | 2.80 (ff_slow_passives) | mA | CI, crossings |
| base-emitter reverse voltage (vbe_reverse) | largest emitter-to-base voltage of the core and pair devices, negative while the junction stays forward | -0.69 (ss_fast_passives) | -0.57 | -0.45 (ff_slow_passives) | V | CI, crossings |
| base current | smallest mean base current of a core device, into the base | 2.4 (fast_cold) | 7.6 | 14.4 (slow_hot) | uA | CI, crossings |
| pair stability (pair_stable) | worse decay of differential and common-mode kicks into the unbiased core, at the lowest and highest tail current | 142.5 (slow_hot) | 185 | 197 (fast_hot_low) | dB | CI, crossings |
| reference stability (reference_stable) | decay of a kick into the VT cell over 20 ns | 49.5 (fast_cold) | 63.8 | 70.2 (slow_hot) | dB | CI, crossings |
| model agreement (model_agreement) | largest frequency error of the model against the extracted core over vtune 0.2 to 1.2 V in 0.2 V steps at the recorded code, model fitted at the same corner | 0.031 (fast_hot) | 0.053 | 0.066 (slow_cold) | % | CI |
| phase noise, estimate (phase_noise) | at 1 MHz offset from the 122 GHz output, an estimate from the extracted tank's open-loop Q (2.24 to 2.45), the base swing and the noise factor from .noise, since ngspice has no periodic noise analysis | -76.12 (fast_hot) | -75.87 | -74.32 (slow_cold) | dBc/Hz | CI |

The phase-noise figure is an estimate from Leeson's formula with 6 dB for the second harmonic, not a simulated spectrum, and it misses the specification's stretch limit of -85 dBc/Hz by 8.9 to 10.7 dB. The same estimate for a plain Colpitts tank of Q 8.8 reads -81.83 dBc/Hz at tt, so the limit is out of reach for this core (design notes, phase noise above the stretch limit).

The specification's band_cover row is missed at slow_hot and fast_cold, where no code covers 122.0 to 123.0 GHz. Both misses stay listed in signoff/pending after three recorded attempts on the law (design notes, range short at the slow and hot and the fast and cold crossings). The tuning bench stops at those two crossings for the same reason, so the tuning rows there have no figure, and the output power of slow_hot above is read at its out-of-band frequency. The start-up row has no figure at ss_fast_passives, where the kick run is still falling toward its final swing at the 3.5 ns that the row reads, because the law's tail overshoots after power-up (design notes, tail overshoot after power-up).

The band and tuning benches run with a 0.2 ps time step, which reads the output frequency about 0.09% lower than the 0.1 ps step of the tran bench (design notes, CI on a two-core machine). The margins, spans, steps and gains above carry that offset.

## Plots

The model view comes from the real-number SystemVerilog model with its parameters from block simulations at the same corner. The plots are drawn by `python3 tools/plots.py` from the committed records.

![Output frequency against vtune for every band code at tt, slow_cold and fast_hot, model view, records/model_maps.csv](tuning_curves.png)

Output frequency against vtune for every band code at each corner's own temperature, model view (records/model_maps.csv). The grey band is 122.0 to 123.0 GHz.

![Output power and tuning gain against vtune at each corner's recorded code, model view, records/model_maps.csv](power_and_gain.png)

Output power and tuning gain dF/dVtune against vtune at the recorded code of each corner (records/band_code.spice), model view (records/model_maps.csv).

![Start-up envelope at tt after the supply step, extracted core, records/startup_envelope.csv](startup_envelope.png)

Peak-to-peak envelope of the differential base swing and of the output against time after the supply step, at tt for the low and high vtune runs at -20 and 85 C, extracted core (records/startup_envelope.csv, written by `python3 tools/plots.py envelope` from the startup bench on commit df9d37c, whose deck is that of the CI run above). After about 2 ns the swings fall toward their final values while the law's tail settles from its overshoot after power-up (design notes, tail overshoot after power-up), and at 3.5 ns, where the start-up rows read the final amplitude, the swings have not all settled.

## Layout

| colpitts, 51.2 x 30.3 um | tuning_pair, 48.8 x 38.6 um |
|---|---|
| ![colpitts layout](colpitts_layout.png) | ![tuning_pair layout](tuning_pair_layout.png) |

Each cell is mirror-symmetric about its centre line, with the 61 GHz nodes on the top metals. Both pass the kit's DRC decks with zero errors and match their schematics in LVS (CI).
