bowsprit-lo dcpower: supply power at band code 7 and vtune 1.2 V
.include ../spice/bowsprit_lo.spice
.param code=7 supply_start=1 seed_scale=1 pin_high={vdd} pin_low=0
.include fixture.spice
.include seed_burst.spice
vtune_source vtune_level 0 1.2

.control
set num_threads=1
* operating point from power-up
optran 0 0 0 50p 50n 0
save vdd vsupply#branch out vtune
tran 0.1p 4n 2n 0.1p
* the 100 uA reference is drawn from the same supply, so count it as well
let supply_power = -v(vdd) * vsupply#branch
meas tran pdc avg supply_power from=2n to=4n
meas tran vout_pp pp v(out) from=3n to=4n
meas tran vpin avg v(vtune) from=2n to=4n
if vout_pp < 0.05
  echo "dcpower: no oscillation at the output"
  quit 1
end
let pdc_mw = pdc * 1000
echo "pdc_mw = $&pdc_mw"
echo "vtune_pin_v = $&vpin"
.endc
.end
