bowsprit-lo startup: supply and reference stepped from 0 at the recorded band code
.include ../spice/bowsprit_lo.spice
.include ../records/band_code.spice
* the corners differ in supply, so vdd selects the recorded code of the corner being run
.param code = {vdd < 1.45 ? code_slow_cold : (vdd > 1.55 ? code_fast_hot : code_tt)}
.param supply_start=0 seed_time=0.1n tune_level=0.2
.include fixture.spice
vtune_source vtune_drive 0 {tune_level}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd out xdut.b1 xdut.b2 xdut.vbias xdut.pref
* both ends of the vtune range, the worse t90 counts
foreach level 0.2 1.2
  alterparam tune_level = $level
  reset
  tran 0.1p 3.5n 0 0.1p uic
  let vout = v(out)
  let vb1 = v(xdut.b1)
  let vb2 = v(xdut.b2)
  let vbias = v(xdut.vbias)
  let pref = v(xdut.pref)
  wrdata startup_v{$level}.dat vdd vout vb1 vb2 vbias pref
  destroy all
end
.endc
.end
