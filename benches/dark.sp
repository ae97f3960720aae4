* dark.sp : pixel supply current with no photocurrent
* ----------------------------------------------------------------------------
* Only the pixel hangs on Vdd. The bias reference and the line pull-ups
* have their own sources, so i(Vdd) is the pixel's own current.

.param ibias = 40n
.param vbot_dc = 1.00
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

* idle request lines
Rrow line req_row_n 50k
Rcol line req_col_n 50k

xpix vdd 0 vbn vbot win grst pd req_row_n ack_row req_col_n rst_row rst_col octopus_pixel

.control
tran 100n 102u
meas tran idd avg i(Vdd) from=2u to=102u
let idd_na = -idd * 1e9
echo "idd_na = $&idd_na"

* fall of pd over the window, from the leakage of its junctions
meas tran pd_start find v(pd) at=2u
meas tran pd_end   find v(pd) at=102u
let droop_mv = (pd_start - pd_end) * 1000
echo "droop_mv = $&droop_mv"
.endc

.end
