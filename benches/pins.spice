* band code bits
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4)}

* vtune through 1 kohm
* Each bench sets the pin level on vtune_level. The drive behind 1 kohm adds the drop of the current that a copy of the vtoi attenuator draws at that level, so the pin sits at the level and still sees 1 kohm of source.
xtune_upper vtune_level tune_copy 0 rppd w=0.5u l=17.3u
xtune_lower tune_copy 0 0 rppd w=0.5u l=5.77u
btune vtune_drive 0 v = v(vtune_level) - 1k*i(vtune_source)
rtune vtune_drive vtune 1k

* band pins through 1 kohm
* a set bit drives pin_high and a clear bit pin_low, vdd and 0 in every bench but the recorded pin runs
vband0 band0_drive 0 {pin_low + (pin_high - pin_low)*bit0}
vband1 band1_drive 0 {pin_low + (pin_high - pin_low)*bit1}
vband2 band2_drive 0 {pin_low + (pin_high - pin_low)*bit2}
rband0 band0_drive band0 1k
rband1 band1_drive band1 1k
rband2 band2_drive band2 1k
