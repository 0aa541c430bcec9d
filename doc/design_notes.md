# Design notes

Each entry is a failure met while designing, with its cause and its fix. Figures come from schematic runs at tt unless a corner is named.

## Transformer halves in opposition

The first tank model declared both halves of the primary from base to centre tap and coupled them with a positive factor. A differential current then flows against the dot in one half, so the two halves cancel and the bases see only the winding resistance (2.2 ohm across them in an AC sweep). The core could only oscillate in phase. The halves are now declared in series-aiding order, base to tap and tap to base, in spice/coils.spice.

## In-phase oscillation near 72 GHz

With the tank centre tap tied straight to vbias, each side is a complete Colpitts oscillator and the in-phase mode wins. The tran bench then finds 1.8 uV of differential base swing and 1.67 V peak to peak at 72 GHz on the output (run with the tap resistor shorted, tt). The fix is a 100 ohm rsil resistor between the centre tap and vbias in spice/colpitts.spice. The differential mode does not see it, and the in-phase mode loses its loop gain. startup now also fails unless it ends with the bases in antiphase and the fundamental 20 dB below the second harmonic.

## Tuning pair cut off at low tail current

With RB = 30 ohm, a 150 pH secondary and Nx=6 pair devices, the oscillator has two stable states below about 5 mA of tail current. In one the pair conducts and the output is near 122 GHz. In the other the secondary's current swing exceeds the tail current, the pair cuts off, the tank Q rises and the swing locks in at 5 V peak to peak differential near 104 GHz. The frequency jumps by 12% between 5 and 6 mA, so no smooth law can be built across it. Raising RB to 100 ohm, the secondary to 400 pH and the pair to Nx=10 halves the secondary current at a given swing and keeps the pair conducting down to 3 mA, which the control law uses as its lowest current.

## Low output power with a large collector choke

A 150 pH collector choke left the 60 fF of the joined collectors unresonated at 122.5 GHz, where they shunt the 50 ohm load with 22 ohm. The output was -10.4 dBm at band code 4 and vtune 0.7 V. A 40 pH choke resonates most of that capacitance and a 20 pH line replaces the 60 pH one, which gives -7.2 dBm at the same point.

## Tank Q below the plan's budget

The ring-down of the tank with the core unbiased gives a loaded Q of 2.4 at 2 mA of tail current and 3.1 at 18 mA (records/tail_table.csv). The plan budgets at least 5. The pair's emitter impedance has a real part comparable to its reactance over the whole range, and the core's divider and emitter chokes add their own loss. The core still starts with a large margin, because its negative resistance is near -100 ohm against a few tens of ohm of tank loss, so this costs phase noise rather than function. It stays open until the phase-noise estimate exists.
