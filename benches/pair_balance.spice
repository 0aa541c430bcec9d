bowsprit-lo pair_balance: impedance into each emitter of the tuning pair at 61.25 GHz
* Two copies of the pair, each biased as in the circuit, are probed at s1 and at s2 in one AC run.

.subckt biased_pair vdd s1 s2
xdut vdd s1 s2 bl1 bl2 pbias 0 tuning_pair

* base inductors
lb1 bl1 nb1 80p
rlb1 nb1 pbias 2.05
lb2 bl2 nb2 80p
rlb2 nb2 pbias 2.05

* secondary halves to the tail sink
ls1 s1 ns1 133.3p
rs1 ns1 tail 5.13
ls2 tail ns2 133.3p
rs2 ns2 s2 5.13
itail tail 0 4m
.ends biased_pair

vsupply vdd 0 {vdd}
xprobe_s1 vdd s1a s2a biased_pair
xprobe_s2 vdd s1b s2b biased_pair
iprobe_s1 0 s1a dc 0 ac 1
iprobe_s2 0 s2b dc 0 ac 1

.control
set num_threads=1
ac lin 1 61.25g 61.25g
let z1 = v(s1a)
let z2 = v(s2b)
let emitter_imbalance_pct = 100 * mag(z1 - z2) / (0.5 * (mag(z1) + mag(z2)))
let emitter_ohm = mag(z1)
echo "emitter_ohm = $&emitter_ohm"
echo "emitter_imbalance_pct = $&emitter_imbalance_pct"
.endc
.end
