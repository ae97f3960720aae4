* slope.sp : weak-inversion slope factor of the input device m2
* ----------------------------------------------------------------------------
* Same buffer as the offset bench. n = Id / (gm UT) of one finger of m2 sets
* the offset that a width ratio of two gives, n UT ln 2.

.param vin_dc = 1.00
.param ibias  = 40n

* supply and bias
Vdd   vdd 0 {vdd}
Ibias vdd vbn {ibias}
xbias 0 vbn octopus_bias

* temperature as a node voltage, for the thermal voltage
Btemp temp 0 V = temper

* buffer
Vin  vin 0 {vin_dc}
xdut vdd 0 vbn out vin out octopus_comparator

.control
op
let id = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[id]
let gm = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[gm]
let ut = 8.617333e-5 * (v(temp) + 273.15)
let n = id / (gm * ut)
let shift = n * ut * ln(2) * 1000
echo "slope_n = $&n"
echo "halved_shift_mv = $&shift"
.endc

.end
