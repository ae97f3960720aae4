* grst.sp : global reset holds pd at vdd against 1 nA
* ----------------------------------------------------------------------------
* Without the reset, 1 nA would take pd to vbot in about 100 us, so the
* run lasts twice that.

.param ibias = 40n
.param vbot_dc = 1.00
.param iph = 1n
.option method=gear trtol=1

* supplies and bias
Vdd   vdd  0 {vdd}
Vref  ref  0 {vdd}
Vline line 0 {vdd}
Ibias ref vbn {ibias}
xbias 0 vbn octopus_bias

* controls, grst held high
Vbot  vbot    0 {vbot_dc}
Vwin  win     0 {vdd}
Vgrst grst    0 {vdd}
Vack  ack_row 0 0
Vrr   rst_row 0 0
Vrc   rst_col 0 0

* request lines
Rrow line req_row_n 50k
Rcol line req_col_n 50k

* photocurrent
Iph pd 0 {iph}

xpix vdd 0 vbn vbot win grst pd req_row_n ack_row req_col_n rst_row rst_col octopus_pixel

.control
tran 100n 200u
meas tran pd_low min v(pd) from=1u to=200u
meas tran event_high max v(xpix.event) from=1u to=200u
let pd_drop_mv = (v(vdd)[0] - pd_low) * 1000
echo "pd_drop_mv = $&pd_drop_mv"
echo "event_max_v = $&event_high"
.endc

.end
