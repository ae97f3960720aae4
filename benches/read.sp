* read.sp : one event read by the testbench
* ----------------------------------------------------------------------------
* The testbench plays both edges, answering each line with a 10 ns RC, and
* prints each step of the read in ns from the spike.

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

* row edge acknowledges the row, column edge resets the pixel
Back ack_drive 0 V = {vdd} / 2 * (1 + tanh(40 * ({vdd} / 2 - v(req_row_n))))
Brst rst_drive 0 V = {vdd} / 2 * (1 + tanh(40 * ({vdd} / 2 - v(req_col_n))))
Rack ack_drive ack_row 10k
Cack ack_row 0 1p
Rrr  rst_drive rst_row 10k
Crr  rst_row 0 1p
Rrc  rst_drive rst_col 10k
Crc  rst_col 0 1p

* photocurrent, large until pd nears vbot, then 10 nA for a sharp crossing
Iph pd 0 pwl(0 0 1u 0 1.01u 100n 2u 100n 2.01u 10n)

xpix vdd 0 vbn vbot win grst pd req_row_n ack_row req_col_n rst_row rst_col octopus_pixel

.control
* wait for the spike to end and both lines to be released, then 1 us in
* which a second read would show; past the cap the measures print nothing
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
  delete all
  stop when v(req_row_n) > 0.81
  resume
  let reached = time[length(time)-1]
end
if reached < cap
  delete all
  stop when v(req_col_n) > 0.81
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

meas tran crossed     when v(pd)=1.00 fall=1
meas tran spike_on    when v(xpix.spike)=0.81 rise=1
meas tran stored      when v(xpix.event)=0.81 rise=1
meas tran row_low     when v(req_row_n)=0.81  fall=1
meas tran ack_high    when v(ack_row)=0.81    rise=1
meas tran col_low     when v(req_col_n)=0.81  fall=1
meas tran rst_high    when v(rst_row)=0.81    rise=1
meas tran cleared     when v(xpix.event)=0.81 fall=1
meas tran row_release when v(req_row_n)=0.81  rise=1
meas tran col_release when v(req_col_n)=0.81  rise=1
let t_event_ns       = (stored - spike_on) * 1e9
let t_row_ns         = (row_low - spike_on) * 1e9
let t_ack_ns         = (ack_high - spike_on) * 1e9
let t_col_ns         = (col_low - spike_on) * 1e9
let t_rst_ns         = (rst_high - spike_on) * 1e9
let t_clear_ns       = (cleared - spike_on) * 1e9
let t_row_release_ns = (row_release - spike_on) * 1e9
let t_col_release_ns = (col_release - spike_on) * 1e9
let lag_ns = (spike_on - crossed) * 1e9
echo "lag_ns = $&lag_ns"
echo "t_event_ns = $&t_event_ns"
echo "t_row_ns = $&t_row_ns"
echo "t_ack_ns = $&t_ack_ns"
echo "t_col_ns = $&t_col_ns"
echo "t_rst_ns = $&t_rst_ns"
echo "t_clear_ns = $&t_clear_ns"
echo "t_row_release_ns = $&t_row_release_ns"
echo "t_col_release_ns = $&t_col_release_ns"

* falls of the row line over the whole run, each a read
let row_low = v(req_row_n) lt 0.81
let points = length(row_low)
let row_edges = row_low[1,points-1] - row_low[0,points-2]
let reads = mean(row_edges gt 0.5) * (points - 1)
echo "reads = $&reads"
.endc

.end
