* dark.sp : pixel supply current over one dark cycle
* ----------------------------------------------------------------------------
* Only the pixel hangs on Vdd. The bias reference and the line pull-ups
* have their own sources, so i(Vdd) is the pixel's own current.
*
* win stays high and nothing reads or clears the event. A 2 us pulse of
* 100 nA after the grst release gives one spike, which stores an event at
* every corner, and the run goes on in the dark to the first spike that
* finds no event stored, the one after the aging. The supply current is
* averaged between the two spikes.

.param ibias = 40n
.param vbot_dc = 1.00
.param half = {vdd / 2}
* gmin is lowered from its default of 1e-12 S, which puts about 1.6 pA
* across each junction on pd and on the event node, more than their own
* leakage at tt and ss_cold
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

* photocurrent for the spike that stores the event
Iph pd 0 pwl(0 0 1u 0 1.01u 100n 3u 100n 3.01u 0)

* The step is held at a ten-thousandth of each run, which at a cap of
* 100 ms and more misses the set of the event node, so a 50 ns pulse train
* on a dummy node holds the steps under about 25 ns from 2 us to 8 us, where
* the first spike falls.
Vfine fine 0 pulse(0 1 2u 22.5n 22.5n 5n 50n 120)
Rfine fine 0 1meg

* stop flag, raised at a spike that finds no event stored, which after the
* first spike is the one that follows the aging
Bdone done 0 V = (time > 8u) * (v(xpix.spike) > {half}) * (v(xpix.stored) < {half})

xpix vdd 0 vbn vbot win grst pd req_row_n ack_row req_col_n rst_row rst_col octopus_pixel

.control
* print gives the figures numdgt digits, echo only six
set numdgt = 10

* Each run of the ladder is ten times longer than the one before and steps
* at a ten-thousandth of its length, from 10 ms at 85 C to 1000 s at -40 C.
let cap_s = 10m
let rungs = 6
let rung = 0
let fine_s = 8u
while rung < rungs
  let rung = rung + 1
  let step_s = cap_s / 10000
  delete all
  stop when v(done) > 0.5
  tran $&step_s $&cap_s
  let closed = vecmax(v(done)) > 0.5
  if closed
    break
  end
  if rung < rungs
    let cap_s = cap_s * 10
  end
end
let end_s = time[length(time) - 1]
let half = 0.5 * v(vdd)[0]
print cap_s
print end_s

* the first spike and the set, inside the fine steps
meas tran spike_at when v(xpix.spike)=$&half rise=1
meas tran set_at when v(xpix.stored)=$&half rise=1
let spike_s = spike_at
let set_s = set_at
print spike_s
print set_s

* droop of pd over 100 us after the first spike, from the leakage of its junctions
let droop_end = fine_s + 100u
meas tran pd_start find v(pd) at=$&fine_s
meas tran pd_end   find v(pd) at=$&droop_end
let droop_mv = (pd_start - pd_end) * 1000
echo "droop_mv = $&droop_mv"

* the supply current over the dark cycle, only when it has closed
if closed
  meas tran fall_at when v(xpix.stored)=$&half fall=1
  let aging_s = fall_at - set_at
  let period_s = end_s - spike_at
  print aging_s
  print period_s
  meas tran idd avg i(Vdd) from=$&spike_s to=$&end_s
  let idd_na = -idd * 1e9
  echo "idd_na = $&idd_na"
else
  echo "closed = 0"
end
.endc

.end
