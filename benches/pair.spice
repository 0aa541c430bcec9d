bowsprit-lo pair: kicks into the unbiased core with the tuning pair on its real tail
.include ../spice/bowsprit_lo.spice
.param code=0 tune_level=0.2 pin_high={vdd} pin_low=0

* blocks as in bowsprit_lo, with the colpitts base bias tied to ground
xbias vdd iref vbias_unused unit scale cascode 0 core_bias
xdac vdd band0 band1 band2 unit cascode ctl 0 band_dac
xvtoi vdd vtune unit scale cascode ctl tail 0 vtoi
xcore coll b1 b2 e1 e2 r1 r2 tap 0 dcb 0 colpitts
xpair vdd s1 s2 bl1 bl2 pbias 0 tuning_pair
xcoils b1 b2 tap s1 s2 tail e1 r1 e2 r2 bl1 bl2 pbias vdd coll dcb out coils
rload out 0 50

* supply, pins and reference
.include pins.spice
vsupply vdd 0 {vdd}
vtune_source vtune_level 0 {tune_level}
iref_source vdd iref 100u
rref_source vdd iref 200k

* kicks
* 10 mA for 1 ps into the bases, in antiphase at 10 ps and in phase at 510 ps, after the first has decayed
* Both kicks follow one power-up, because the 1 ps power-up takes most of the CPU time of a tail setting.
* post.py reads each kick's window from its shape in the record, from the end of the kick to the start of the next or the end of the record
vdifferential_kick differential_kick 0 pwl(0 0 10p 0 10.5p 1 11p 0)
vcommon_kick common_kick 0 pwl(0 0 510p 0 510.5p 1 511p 0)
gdifferential1 0 b1 differential_kick 0 10m
gdifferential2 b2 0 differential_kick 0 10m
gcommon1 0 b1 common_kick 0 10m
gcommon2 0 b2 common_kick 0 10m

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 15 digits print the short steps at source breakpoints as distinct times
set numdgt=15
save b1 b2 differential_kick common_kick
* lowest and highest tail current, each with a differential and then a common-mode kick
foreach setting 0 1
  if $setting = 0
    alterparam code = 0
    alterparam tune_level = 0.2
    set tail = lowest
  else
    alterparam code = 7
    alterparam tune_level = 1.2
    set tail = highest
  end
  reset
  * operating point from power-up, set again after reset
  * The power-up starts with a 1 ps step, because from the 10 ps step of the other benches the lowest tail at fast_cold reached an operating point from which tran stopped at its first time point.
  optran 0 0 0 1p 50n 0
  tran 0.1p 1.01n 0 0.1p
  let vdifferential = v(b1) - v(b2)
  let vcommon = (v(b1) + v(b2)) / 2
  wrdata pair_{$tail}.dat vdifferential vcommon differential_kick common_kick
  destroy all
end
.endc
.end
