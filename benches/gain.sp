* gain.sp : comparator open-loop gain and first pole
* ----------------------------------------------------------------------------
* A 1 G / 1 F feedback closes the loop at DC only, which holds the bias
* point of the buffer, and leaves the loop open above a fraction of a nHz.

.param vin_dc = 1.00
.param ibias  = 40n

* supply and bias
Vdd   vdd 0 {vdd}
Ibias vdd vbn {ibias}
xbias 0 vbn octopus_bias

* open loop with DC feedback
Vin  vin 0 dc {vin_dc} ac 1
Rfb  out fb 1G
Cfb  fb  0  1
xdut vdd 0 vbn fb vin out octopus_comparator

.control
ac dec 20 1m 100Meg
let mag = db(v(out))
meas ac dc_db find mag at=1
let target = dc_db - 3
meas ac pole_hz when mag=target fall=1
.endc

.end
