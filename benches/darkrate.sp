* darkrate.sp : time to the first spike with no photocurrent
* ----------------------------------------------------------------------------
* The run stops at the first spike or after 10 s of simulated time. gmin is
* lowered to 1e-15 S as in the rest check, because the default of 1e-12 S
* puts about 1.6 pA across each junction on pd, more than its dark current
* at tt and ss_cold.

.param ibias = 40n
.param vbot_dc = 1.00
.option method=gear trtol=1 gmin=1e-15

* supplies and bias
Vdd   vdd  0 {vdd}
Vref  ref  0 {vdd}
Vline line 0 {vdd}
Ibias ref vbn {ibias}
xbias 0 vbn octopus_bias

* controls, reset released at 1 us
Vbot  vbot    0 {vbot_dc}
Vwin  win     0 {vdd}
Vgrst grst    0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
Vack  ack_row 0 0
Vrr   rst_row 0 0
Vrc   rst_col 0 0

* idle request lines
Rrow line req_row_n 50k
Rcol line req_col_n 50k

xpix vdd 0 vbn vbot win grst pd req_row_n ack_row req_col_n rst_row rst_col octopus_pixel

.control
* print gives the figures numdgt digits, echo only six
set numdgt = 10

* Each run of the ladder is ten times longer than the one before and steps
* at a ten-thousandth of its length, so a long cap does not coarsen the
* timing of an early spike.
let cap_s = 10m
let rungs = 4
let rung = 0
let release_s = 1.01u
while rung < rungs
  let rung = rung + 1
  let step_s = cap_s / 10000
  delete all
  stop when v(xpix.spike) > 0.81
  tran $&step_s $&cap_s
  let top = vecmax(v(xpix.spike))
  if top > 0.81
    break
  end
  if rung < rungs
    let cap_s = cap_s * 10
  end
end
let end_s = time[length(time) - 1]
let span_s = end_s - release_s
print cap_s
print end_s
print span_s

* first spike, only when there is one
if top > 0.81
  echo "spiked = 1"
  meas tran spike_at when v(xpix.spike)=0.81 rise=1
  let first_s = spike_at - release_s
  print first_s
else
  echo "spiked = 0"
end

* droop of pd over the first tenth of the run
let window_s = 0.1 * (end_s - 2u)
let window_end = 2u + window_s
meas tran pd_start find v(pd) at=2u
meas tran pd_end find v(pd) at=$&window_end
let droop_v_s = (pd_start - pd_end) / window_s
print window_s
print droop_v_s
.endc

.end
