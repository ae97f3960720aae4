* offset.sp : comparator input offset as a unity-gain buffer
* ----------------------------------------------------------------------------
* The output drives vbot, so the loop settles where the pair balances and
* vout - vin is the input-referred offset.

.param vin_dc = 1.00
.param ibias  = 40n

* supply and bias
Vdd   vdd 0 {vdd}
Ibias vdd vbn {ibias}
xbias 0 vbn octopus_bias

* buffer
Vin  vin 0 {vin_dc}
xdut vdd 0 vbn out vin out octopus_comparator

.control
op
let vos = (v(out) - v(vin)) * 1000
echo "vos_mv = $&vos"
.endc

.end
