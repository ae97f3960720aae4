* aging.sp : one stored event decaying with no read
* ----------------------------------------------------------------------------
* A 2 us pulse of 100 nA takes pd well below vbot, so exactly one spike
* follows and stores an event. Nothing clears it, and the run stops when
* stored falls below vdd/2 or after 10 s of simulated time. gmin is lowered
* to 1e-15 S, because the default puts about 1.6 pA across each junction on
* the event node, more than its leakage at tt and ss_cold.

.param ibias = 40n
.param vbot_dc = 1.00
.param half = {vdd / 2}
.option method=gear trtol=1 gmin=1e-15

* supplies and bias
Vdd   vdd  0 {vdd}
Vref  ref  0 {vdd}
Vline line 0 {vdd}
Ibias ref vbn {ibias}
xbias 0 vbn octopus_bias

* controls, reset released at 1 us, no read and no clear
Vbot  vbot    0 {vbot_dc}
Vwin  win     0 {vdd}
Vgrst grst    0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
Vack  ack_row 0 0
Vrr   rst_row 0 0
Vrc   rst_col 0 0

* idle request lines
Rrow line req_row_n 50k
Rcol line req_col_n 50k

* photocurrent for one spike
Iph pd 0 pwl(0 0 1u 0 1.01u 100n 3u 100n 3.01u 0)

* The step is held at a ten-thousandth of each run, and steps of a
* millisecond miss the set of the event node, so a 50 ns pulse train on a
* dummy node holds the steps under about 25 ns from 2 us to 8 us, where the
* spike falls.
Vfine fine 0 pulse(0 1 2u 22.5n 22.5n 5n 50n 120)
Rfine fine 0 1meg

* stop flag, raised once stored has fallen after the fine steps
Baged aged 0 V = (time > 8u) * (v(xpix.stored) < {half})

xpix vdd 0 vbn vbot win grst pd req_row_n ack_row req_col_n rst_row rst_col octopus_pixel

.control
* print gives the figures numdgt digits, echo only six
set numdgt = 10

* Each run of the ladder is ten times longer than the one before and steps
* at a ten-thousandth of its length, so a long cap does not coarsen the
* timing of an early fall.
let cap_s = 10m
let rungs = 4
let rung = 0
let fine_s = 8u
while rung < rungs
  let rung = rung + 1
  let step_s = cap_s / 10000
  delete all
  stop when v(aged) > 0.5
  tran $&step_s $&cap_s
  let raised = vecmax(v(aged))
  if raised > 0.5
    break
  end
  if rung < rungs
    let cap_s = cap_s * 10
  end
end
let end_s = time[length(time) - 1]
let half = 0.5 * v(vdd)[0]
print cap_s
print fine_s
print end_s

* the spike and the set, inside the fine steps
meas tran spike_at when v(xpix.spike)=$&half rise=1
meas tran spike_end_at when v(xpix.spike)=$&half fall=1
meas tran set_at when v(xpix.stored)=$&half rise=1
let spike_s = spike_at
let spike_end_s = spike_end_at
let set_s = set_at
print spike_s
print spike_end_s
print set_s

* fall of stored, only when there is one, with the event node just before it
if raised > 0.5
  echo "aged = 1"
  meas tran fall_at when v(xpix.stored)=$&half fall=1
  let before_at = fall_at - 0.01 * (fall_at - set_at)
  meas tran event_before find v(xpix.event) at=$&before_at
  let fall_s = fall_at
  let event_before_v = event_before
  print fall_s
  print event_before_v
else
  echo "aged = 0"
end

* event node over the first tenth of the decay
let slope_end_s = fine_s + 0.1 * (end_s - fine_s)
meas tran event_start find v(xpix.event) at=$&fine_s
meas tran event_end find v(xpix.event) at=$&slope_end_s
let event_start_v = event_start
let event_end_v = event_end
print slope_end_s
print event_start_v
print event_end_v
.endc

.end
