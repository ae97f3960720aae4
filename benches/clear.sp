* clear.sp : a read that clears the event while the spike is still high
* ----------------------------------------------------------------------------
* The receiver answers at once, so the clear comes a few nanoseconds into
* a spike of about a microsecond. The event must stay cleared after the spike.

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
Vwin  win  0 {vdd}
Vgrst grst 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)

* request lines, 16 pixels of line each
Rrow line req_row_n 50k
Rcol line req_col_n 50k
Crow req_row_n 0 40f
Ccol req_col_n 0 40f

* receiver with 0.1 ns answers
Back ack_drive 0 V = {vdd} / 2 * (1 + tanh(40 * ({vdd} / 2 - v(req_row_n))))
Brst rst_drive 0 V = {vdd} / 2 * (1 + tanh(40 * ({vdd} / 2 - v(req_col_n))))
Rack ack_drive ack_row 1k
Cack ack_row 0 100f
Rrr  rst_drive rst_row 1k
Crr  rst_row 0 100f
Rrc  rst_drive rst_col 1k
Crc  rst_col 0 100f

* photocurrent, large until pd nears vbot, then 10 nA for a sharp crossing
Iph pd 0 pwl(0 0 1u 0 1.01u 100n 2u 100n 2.01u 10n)

xpix vdd 0 vbn vbot win grst pd req_row_n ack_row req_col_n rst_row rst_col octopus_pixel

.control
* wait for the spike to end, then 1 us for the checks after the clear; once
* the cap is reached the later stops are skipped, and the measures of the
* missing edges print nothing
let cap = 30u
stop when v(xpix.spike) > 0.81
tran 1n $&cap 0 0.2n
let reached = time[length(time)-1]
if reached < cap
  delete all
  stop when v(xpix.spike) < 0.81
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

meas tran spike_on  when v(xpix.spike)=0.81 rise=1
meas tran spike_off when v(xpix.spike)=0.81 fall=1
meas tran cleared   when v(xpix.event)=0.81 fall=1
let lead_ns = (spike_off - cleared) * 1e9
echo "clear_lead_ns = $&lead_ns"
let after_start = cleared + 10n
let after_stop  = spike_off + 400n
meas tran event_after max v(xpix.event) from=$&after_start to=$&after_stop
meas tran row_after   min v(req_row_n)  from=$&after_start to=$&after_stop
echo "event_after_v = $&event_after"
echo "row_after_v = $&row_after"

* falls of the row line over the whole run, each a read
let row_low = v(req_row_n) lt 0.81
let points = length(row_low)
let row_edges = row_low[1,points-1] - row_low[0,points-2]
let reads = mean(row_edges gt 0.5) * (points - 1)
echo "reads = $&reads"
.endc

.end
