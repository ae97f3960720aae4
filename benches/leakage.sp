* leakage.sp : event node leakage and capacitance against its voltage
* ----------------------------------------------------------------------------
* The pixel is held as it stands once an event is stored and the spike has
* ended, and a source forces the event node down a sweep from 0.3 V above
* vdd. The netlist must bring event out as the last port of octopus_pixel,
* which kapode.character adds. gmin is 1e-15 S as in aging.sp.

.param ibias = 40n
.param vbot_dc = 1.00
.csparam supply = {vdd}
.option gmin=1e-15

* supplies and bias
Vdd   vdd  0 {vdd}
Vref  ref  0 {vdd}
Vline line 0 {vdd}
Ibias ref vbn {ibias}
xbias 0 vbn octopus_bias

* controls after the event, no read and no clear
Vbot  vbot    0 {vbot_dc}
Vwin  win     0 {vdd}
Vgrst grst    0 0
Vack  ack_row 0 0
Vrr   rst_row 0 0
Vrc   rst_col 0 0

* request lines, row pulled by stored
Rrow line req_row_n 50k
Rcol line req_col_n 50k

* pd just reset, event forced
Vpd    pd    0 {vdd}
Vevent event 0 dc {vdd} ac 1

xpix vdd 0 vbn vbot win grst pd req_row_n ack_row req_col_n rst_row rst_col event
+ octopus_pixel

.control
let points = 142
let step_v = 0.01
let top_v = supply + 0.3
let ac_hz = 1k
echo "points = $&points"
echo "ac_hz = $&ac_hz"

* The imaginary part of the AC current gives the capacitance. At 1 kHz the
* event buffer follows the node, so its Miller share is included as in the
* slow decay of aging.sp.
let point = 0
while point < points
  let volt = top_v - point * step_v
  alter vevent dc = $&volt
  op
  let leak = -i(vevent)
  let level = v(xpix.stored)
  echo "volt_$&point = $&volt"
  echo "leak_$&point = $&leak"
  echo "stored_$&point = $&level"
  ac lin 1 $&ac_hz $&ac_hz
  let cap = -imag(i(vevent)) / (2 * pi * ac_hz)
  echo "cap_$&point = $&cap"
  destroy all
  let point = point + 1
end
.endc

.end
