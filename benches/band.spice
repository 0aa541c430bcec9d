bowsprit-lo band: all eight band codes at vtune 0.2, 0.7 and 1.2 V
.include ../spice/bowsprit_lo.spice
.param code=0 tune_mv=200 supply_start=1 seed_time=0
.include fixture.spice
vtune_source vtune_drive 0 {tune_mv/1000}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.b1 xdut.b2 out l.xdut.xcoils.ls1#branch l.xdut.xcoils.ls2#branch
* every point starts from its own operating point, so the tail current is settled before the seed grows
* the tail current is the DC current of the secondary halves into the centre tap
* the amplitude settles within 0.1% by 1 ns, and the reading window is the last 0.25 ns
foreach band_code 0 1 2 3 4 5 6 7
  foreach level 200 700 1200
    alterparam code = $band_code
    alterparam tune_mv = $level
    reset
    tran 0.1p 1.3n 0.9n 0.1p
    let vbase = v(xdut.b1) - v(xdut.b2)
    let vout = v(out)
    let itail = l.xdut.xcoils.ls1#branch - l.xdut.xcoils.ls2#branch
    wrdata band_c{$band_code}_v{$level}.dat vbase vout itail
    destroy all
  end
end
.endc
.end
