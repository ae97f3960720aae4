* spike.sp : spike rate at 100 pA and its linearity to 1 nA
* ----------------------------------------------------------------------------
* Each run stops at its third spike, so no rate is assumed. The period
* between spikes 2 and 3 is taken, because the first starts from grst.

.param ibias = 40n
.param vbot_dc = 1.00
.param iph = 100p
* gmin is lowered from its default of 1e-12 S, which puts about 1.6 pA
* across each junction on pd, more than their own leakage at tt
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

* request lines
Rrow line req_row_n 50k
Rcol line req_col_n 50k

* photocurrent
Iph pd 0 {iph}

xpix vdd 0 vbn vbot win grst pd req_row_n ack_row req_col_n rst_row rst_col octopus_pixel

.control
* 100 pA, run to the third spike
stop when v(xpix.spike) > 0.81
tran 1u 40m
delete all
stop when v(xpix.spike) < 0.81
resume
delete all
stop when v(xpix.spike) > 0.81
resume
delete all
stop when v(xpix.spike) < 0.81
resume
delete all
stop when v(xpix.spike) > 0.81
resume
meas tran slow2 when v(xpix.spike)=0.81 rise=2
meas tran slow3 when v(xpix.spike)=0.81 rise=3
let f_hz = 1 / (slow3 - slow2)
echo "f_hz = $&f_hz"
set slow_hz = "$&f_hz"

* 1 nA, the same way
alterparam iph = 1n
reset
delete all
stop when v(xpix.spike) > 0.81
tran 100n 4m
delete all
stop when v(xpix.spike) < 0.81
resume
delete all
stop when v(xpix.spike) > 0.81
resume
delete all
stop when v(xpix.spike) < 0.81
resume
delete all
stop when v(xpix.spike) > 0.81
resume
meas tran fast2 when v(xpix.spike)=0.81 rise=2
meas tran fast3 when v(xpix.spike)=0.81 rise=3
let linearity = 1 / (fast3 - fast2) / (10 * $slow_hz)
echo "linearity = $&linearity"
.endc

.end
