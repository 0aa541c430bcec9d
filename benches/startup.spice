bowsprit-lo startup: supply and reference stepped from 0 at the recorded band code
.include ../spice/bowsprit_lo.spice
.include ../records/band_code.spice
* the corners differ in supply, so vdd selects the recorded code of the corner being run
.param code = {vdd < 1.45 ? code_slow_cold : (vdd > 1.55 ? code_fast_hot : code_tt)}
.param supply_start=0 tune_level=0.2 common_kick=0 kick_time=0.6n
.include fixture.spice
vtune_source vtune_drive 0 {tune_level}

* common-mode kick
* 10 mA for 1 ps into each base at 0.6 ns, once the core is biased, lifts both by about 0.1 V in phase, against which the differential mode must still win
ikick1 0 xdut.b1 pwl(0 0 {kick_time} 0 {kick_time+0.5p} {10m*common_kick} {kick_time+1p} 0)
ikick2 0 xdut.b2 pwl(0 0 {kick_time} 0 {kick_time+0.5p} {10m*common_kick} {kick_time+1p} 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd out xdut.b1 xdut.b2 xdut.vbias xdut.pref xdut.xvtoi.gate
* both ends of the vtune range, then the low end with a common-mode kick; the worst run counts
foreach run 1 2 3
  if $run = 1
    alterparam tune_level = 0.2
    alterparam common_kick = 0
    set label = low
  end
  if $run = 2
    alterparam tune_level = 1.2
    set label = high
  end
  if $run = 3
    alterparam tune_level = 0.2
    alterparam common_kick = 1
    set label = kick
  end
  reset
  tran 0.1p 3.5n 0 0.1p uic
  let vout = v(out)
  let vb1 = v(xdut.b1)
  let vb2 = v(xdut.b2)
  let vbias = v(xdut.vbias)
  let pref = v(xdut.pref)
  let tail_gate = v(xdut.xvtoi.gate)
  wrdata startup_{$label}.dat vdd vout vb1 vb2 vbias pref tail_gate
  destroy all
end
.endc
.end
