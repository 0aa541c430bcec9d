bowsprit-lo tuning: the recorded band code at vtune 0.2 to 1.2 V in 0.1 V steps
.include ../spice/bowsprit_lo.spice
.include ../records/band_code.spice
* the corners differ in supply, so vdd selects the recorded code of the corner being run
.param code = {vdd < 1.45 ? code_slow_cold : (vdd > 1.55 ? code_fast_hot : code_tt)}
.param tune_mv=200 supply_start=1 seed_time=0
.include fixture.spice
vtune_source vtune_drive 0 {tune_mv/1000}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.b1 xdut.b2 out l.xdut.xcoils.ls1#branch l.xdut.xcoils.ls2#branch
* Every point starts from its own operating point, and the tail node settles within 0.1% by 1.8 ns, so the reading window is 1.8 to 2.05 ns.
foreach level 200 300 400 500 600 700 800 900 1000 1100 1200
  alterparam tune_mv = $level
  reset
  tran 0.1p 2.05n 1.5n 0.1p
  let vbase = v(xdut.b1) - v(xdut.b2)
  let vout = v(out)
  let itail = l.xdut.xcoils.ls1#branch - l.xdut.xcoils.ls2#branch
  wrdata tuning_v{$level}.dat vbase vout itail
  destroy all
end
.endc
.end
