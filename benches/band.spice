bowsprit-lo band: one band code at vtune 0.2, 0.7 and 1.2 V, run for all eight codes by tools/workers.py
.include ../spice/bowsprit_lo.spice
.param code=0 tune_mv=200 supply_start=1
.include fixture.spice
vtune_source vtune_drive 0 {tune_mv/1000}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.b1 xdut.b2 out l.xdut.xcoils.ls1#branch l.xdut.xcoils.ls2#branch
* Every point starts from its own operating point, so the control law has settled before the seed grows.
* The tail node follows the core's self-heating after the oscillation starts, and holds within 0.1% from 2.5 ns at the lowest current, so the reading window is 2.5 to 2.75 ns.
* the tail current is the DC current of the secondary halves into the centre tap
foreach level 200 700 1200
  alterparam tune_mv = $level
  reset
  * operating point from power-up, set again after reset
  optran 0 0 0 10p 50n 0
  tran 0.1p 2.75n 2.2n 0.1p
  let vbase = v(xdut.b1) - v(xdut.b2)
  let vout = v(out)
  let itail = l.xdut.xcoils.ls1#branch - l.xdut.xcoils.ls2#branch
  wrdata band_v{$level}.dat vbase vout itail
  destroy all
end
.endc
.end
