* window.sp : spikes against the window, low throughout and raised late
* ----------------------------------------------------------------------------
* Two pixels fire together. The first has win low and must store nothing.
* The second sees win rise about 1 ns into its spike and must store then.

.param ibias = 40n
.param vbot_dc = 1.00
.option method=gear trtol=1

* supplies and bias
Vdd   vdd  0 {vdd}
Vref  ref  0 {vdd}
Vline line 0 {vdd}
Ibias ref vbn {ibias}
xbias 0 vbn octopus_bias

* controls, reset released at 1 us
Vbot  vbot 0 {vbot_dc}
Vgrst grst 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
Vidle idle 0 0
Vmask masked_win 0 0

* late window, the second pixel's spike through a 1.4 ns RC
Bwin late_drive 0 V = v(xlate.spike)
Rwin late_drive late_win 1.4k
Cwin late_win 0 1p

* request lines, 16 pixels of line each
Rrow1 line req_row_1 50k
Rcol1 line req_col_1 50k
Crow1 req_row_1 0 40f
Ccol1 req_col_1 0 40f
Rrow2 line req_row_2 50k
Rcol2 line req_col_2 50k
Crow2 req_row_2 0 40f
Ccol2 req_col_2 0 40f

* photocurrent, large until pd nears vbot, then 10 nA for a sharp crossing
Iph1 pd1 0 pwl(0 0 1u 0 1.01u 100n 2u 100n 2.01u 10n)
Iph2 pd2 0 pwl(0 0 1u 0 1.01u 100n 2u 100n 2.01u 10n)

xmasked vdd 0 vbn vbot masked_win grst pd1 req_row_1 idle req_col_1 idle idle octopus_pixel
xlate   vdd 0 vbn vbot late_win   grst pd2 req_row_2 idle req_col_2 idle idle octopus_pixel

.control
* wait for both spikes to end, then 1 us in which the masked pixel must
* stay clear; the spikes overlap, so each wait after the first may end at
* once, and past the cap the measures print nothing
let cap = 30u
stop when v(xmasked.spike) > 0.81
tran 1n $&cap 0 0.2n
let reached = time[length(time)-1]
if reached < cap
  delete all
  stop when v(xlate.spike) > 0.81
  resume
  let reached = time[length(time)-1]
end
if reached < cap
  delete all
  stop when v(xmasked.spike) < 0.81
  resume
  let reached = time[length(time)-1]
end
if reached < cap
  delete all
  stop when v(xlate.spike) < 0.81
  resume
  let reached = time[length(time)-1]
end
if reached < cap
  let stop_at = reached + 1u
  delete all
  stop when time > $&stop_at
  resume
end
let end_s = time[length(time)-1]
let end_us = end_s * 1e6
echo "end_us = $&end_us"

meas tran masked_spike when v(xmasked.spike)=0.81 rise=1
meas tran masked_event max v(xmasked.event) from=1.1u to=$&end_s
meas tran late_spike   when v(xlate.spike)=0.81 rise=1
meas tran late_open    when v(late_win)=0.81 rise=1
meas tran late_stored  when v(xlate.event)=0.81 rise=1
let masked_spike_us = masked_spike * 1e6
let win_late_ns = (late_open - late_spike) * 1e9
let set_after_win_ns = (late_stored - late_open) * 1e9
echo "masked_spike_us = $&masked_spike_us"
echo "masked_event_v = $&masked_event"
echo "win_late_ns = $&win_late_ns"
echo "set_after_win_ns = $&set_after_win_ns"
.endc

.end
