bowsprit-lo band: all eight band codes at vtune 0.2, 0.7 and 1.2 V
.include ../spice/bowsprit_lo.spice
.param code=0 supply_start=1 seed_time=0
.include fixture.spice

* vtune plateaus
* each step has a 50 ps edge and each plateau ends in a 0.25 ns reading window
vtune_source vtune_drive 0 pwl(0 0.2 1.6n 0.2 1.65n 0.7 2.85n 0.7 2.9n 1.2 4.1n 1.2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.b1 xdut.b2 out vtune_drive @q.xdut.xpair.xq3.qnpn13g2[ie] @q.xdut.xpair.xq4.qnpn13g2[ie]
foreach band_code 0 1 2 3 4 5 6 7
  alterparam code = $band_code
  reset
  tran 0.1p 4.1n 1.1n 0.1p
  let vbase = v(xdut.b1) - v(xdut.b2)
  let vout = v(out)
  let vtune = v(vtune_drive)
  let itail = -(@q.xdut.xpair.xq3.qnpn13g2[ie] + @q.xdut.xpair.xq4.qnpn13g2[ie])
  wrdata band_c{$band_code}.dat vbase vout itail vtune
  destroy all
end
.endc
.end
