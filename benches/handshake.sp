* handshake.sp : tile read through its row and column edges
* ----------------------------------------------------------------------------
* Written by python -m kapode.handshake from the pattern table of
* benches/handshake.py, do not edit; make check-handshake compares it with a
* fresh run. The control script plays the write pattern, each step timed
* from what it sees, and logs its own actions; benches/handshake.py judges
* the log and the waveforms.

* step control, chosen by the convergence ladder (doc/ladder.rst)
.option klu trtol=1 reltol=1e-3 bypass=1

.param ibias = 40n
.param vbot_dc = 1.00
.param vpu = 0.2

* smooth steps over about 50 ps, written at least 0.1 ns ahead
.func s(x) {0.5 * (1 + tanh(20 * (x - vdd / 2)))}
.func u(x) {0.5 * (1 + tanh(x / 25e-12))}

* supplies and bias
Vdd   vdd   0 {vdd}
Vref  ref   0 {vdd}
Ibias ref   vbn {ibias}
Xbias 0 vbn octopus_bias
Vbot  vbot  0 {vbot_dc}
Vpu   vpu   0 {vpu}
Vgrst grst  0 0
Vrst  rst_n 0 pwl(0 0 10n 0 10.1n {vdd})

* window: up at 4 ns for the burst, down at woff, up again at won
Vwoff woff 0 1
Vwon  won  0 1
Bwin  win  0 V = {vdd} * (u(time - 4n) - u(time - v(woff)) + u(time - v(won)))

* tile
Xt vdd 0 vbn vbot win grst req_row_n0 req_row_n1 req_row_n2 req_row_n3 ack_row0 ack_row1 ack_row2 ack_row3 rst_row0 rst_row1 rst_row2 rst_row3
+ req_col_n0 req_col_n1 req_col_n2 req_col_n3 rst_col0 rst_col1 rst_col2 rst_col3 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 octopus_tile4x4

* row edge, linked to the column edge
Xre vdd 0 vpu rst_n bus_ack row_req raddr0 raddr1 req_row_n0 req_row_n1 req_row_n2 req_row_n3 ack_row0 ack_row1 ack_row2 ack_row3
+ rst_row0 rst_row1 rst_row2 rst_row3 0 row_want row_want row_tree col_want col_go col_tree aer_edge4

* column edge
Xce vdd 0 vpu rst_n bus_ack col_req caddr0 caddr1 req_col_n0 req_col_n1 req_col_n2 req_col_n3 ack_col0 ack_col1 ack_col2 ack_col3
+ rst_col0 rst_col1 rst_col2 rst_col3 row_req col_go col_want col_tree 0 col_go_out 0 aer_edge4

* receiver, answering both requests about 0.2 ns later; the script holds
* it off between hon and hoff, and holds it high between fon and foff
Breqc  reqc 0 V = {vdd} * s(v(row_req)) * s(v(col_req))
Rsetup reqc reqs 1k
Csetup reqs 0 0.29p
Vhon   hon  0 1
Vhoff  hoff 0 1
Vfon   fon  0 1
Vfoff  foff 0 1
Bbus   bus_ack 0 V = {vdd} * max(s(v(reqs)) * (1 - u(time - v(hon)) * (1 - u(time - v(hoff)))),
+ u(time - v(fon)) * (1 - u(time - v(foff))))

* idle, no request, grant or acknowledge left
Bidle idle 0 V = {vdd} * (1 - s(v(row_req))) * (1 - s(v(col_req))) * (1 - s(v(bus_ack)))
+ * s(v(req_row_n0)) * s(v(req_col_n0)) * (1 - s(v(ack_row0)))
+ * s(v(req_row_n1)) * s(v(req_col_n1)) * (1 - s(v(ack_row1)))
+ * s(v(req_row_n2)) * s(v(req_col_n2)) * (1 - s(v(ack_row2)))
+ * s(v(req_row_n3)) * s(v(req_col_n3)) * (1 - s(v(ack_row3)))

* photocurrent of the late pixels; the burst pixels get none
Iph4 pd4 0 10n
Iph5 pd5 0 10n
Iph6 pd6 0 10n
Iph7 pd7 0 10n
Iph8 pd8 0 10n
Iph9 pd9 0 10n
Iph10 pd10 0 10n
Iph11 pd11 0 10n
Iph12 pd12 0 10n
Iph13 pd13 0 10n
Iph14 pd14 0 10n
Iph15 pd15 0 10n

* burst pixels spiking and armed, the others just above vbot
.ic v(pd0)=0.6 v(xt.xr0c0.armed)={vdd} v(pd1)=0.6 v(xt.xr0c1.armed)={vdd} v(pd2)=0.6 v(xt.xr0c2.armed)={vdd} v(pd3)=0.6 v(xt.xr0c3.armed)={vdd}
+ v(pd4)={vbot_dc + 0.005} v(pd5)={vbot_dc + 0.25} v(pd6)={vbot_dc + 0.25} v(pd7)={vbot_dc + 0.06}
+ v(pd8)={vbot_dc + 0.06} v(pd9)={vbot_dc + 0.25} v(pd10)={vbot_dc + 0.11} v(pd11)={vbot_dc + 0.11}
+ v(pd12)={vbot_dc + 0.005} v(pd13)={vbot_dc + 0.06} v(pd14)={vbot_dc + 0.06} v(pd15)={vbot_dc + 0.25}

.control
* only the vectors that the judge and this script read are kept
save v(row_req) v(col_req) v(bus_ack) v(rst_n) v(win) v(raddr0) v(raddr1) v(caddr0)
save v(caddr1) v(ack_row0) v(ack_row1) v(ack_row2) v(ack_row3) v(rst_row0) v(rst_row1) v(rst_row2)
save v(rst_row3) v(req_row_n0) v(req_row_n1) v(req_row_n2) v(req_row_n3) v(ack_col0) v(ack_col1) v(ack_col2)
save v(ack_col3) v(rst_col0) v(rst_col1) v(rst_col2) v(rst_col3) v(req_col_n0) v(req_col_n1) v(req_col_n2)
save v(req_col_n3) v(xt.xr0c0.spike) v(xt.xr0c0.event) v(xt.xr0c0.armed) v(xt.xr0c1.spike) v(xt.xr0c1.event) v(xt.xr0c1.armed) v(xt.xr0c2.spike)
save v(xt.xr0c2.event) v(xt.xr0c2.armed) v(xt.xr0c3.spike) v(xt.xr0c3.event) v(xt.xr0c3.armed) v(xt.xr1c0.spike) v(xt.xr1c0.event) v(xt.xr1c0.armed)
save v(xt.xr1c1.spike) v(xt.xr1c1.event) v(xt.xr1c1.armed) v(xt.xr1c2.spike) v(xt.xr1c2.event) v(xt.xr1c2.armed) v(xt.xr1c3.spike) v(xt.xr1c3.event)
save v(xt.xr1c3.armed) v(xt.xr2c0.spike) v(xt.xr2c0.event) v(xt.xr2c0.armed) v(xt.xr2c1.spike) v(xt.xr2c1.event) v(xt.xr2c1.armed) v(xt.xr2c2.spike)
save v(xt.xr2c2.event) v(xt.xr2c2.armed) v(xt.xr2c3.spike) v(xt.xr2c3.event) v(xt.xr2c3.armed) v(xt.xr3c0.spike) v(xt.xr3c0.event) v(xt.xr3c0.armed)
save v(xt.xr3c1.spike) v(xt.xr3c1.event) v(xt.xr3c1.armed) v(xt.xr3c2.spike) v(xt.xr3c2.event) v(xt.xr3c2.armed) v(xt.xr3c3.spike) v(xt.xr3c3.event)
save v(xt.xr3c3.armed) v(xre.g0) v(xre.g1) v(xre.g2) v(xre.g3) v(xre.xtree.gr1_0) v(xre.xtree.gr1_1) v(xre.rel_go)
save v(xre.xctl.mgo) v(xre.xtree.xa1_0.l0) v(xre.xtree.xa1_0.l1) v(xre.xtree.xa1_1.l0) v(xre.xtree.xa1_1.l1) v(xre.xtree.xa2_0.l0) v(xre.xtree.xa2_0.l1) v(xre.xctl.xmutex.l0)
save v(xre.xctl.xmutex.l1) v(xce.g0) v(xce.g1) v(xce.g2) v(xce.g3) v(xce.xtree.gr1_0) v(xce.xtree.gr1_1) v(xce.rel_go)
save v(xce.xctl.mgo) v(xce.xtree.xa1_0.l0) v(xce.xtree.xa1_0.l1) v(xce.xtree.xa1_1.l0) v(xce.xtree.xa1_1.l1) v(xce.xtree.xa2_0.l0) v(xce.xtree.xa2_0.l1) v(xce.xctl.xmutex.l0)
save v(xce.xctl.xmutex.l1) v(reqs) v(idle) v(xt.xr1c0.out) v(xt.xr1c1.out) v(xt.xr1c2.out) v(xt.xr1c3.out) v(xt.xr2c0.out)
save v(xt.xr2c1.out) v(xt.xr2c2.out) v(xt.xr2c3.out) v(xt.xr3c0.out) v(xt.xr3c1.out) v(xt.xr3c2.out) v(xt.xr3c3.out)

echo "pattern tile4x4" > handshake.log
let failed = 0
let limit_opening = 1e-06
let limit_first = 6e-06
let limit_second = 8e-06
let limit_masked = 1.2e-05
let limit_window = 1.4e-05
let limit_drain = 1.6e-05

while 1

* opening
stop when time > 2n
tran 0.4n 20u
delete all
let now = time[length(time) - 1]
echo "$&now case opening" >> handshake.log
let reads = 0
while reads < 3
if failed < 1
  stop when v(bus_ack) > 0.81
  stop when time > $&limit_opening
  stop when v(ack_row0) > 0.81 when v(ack_row1) > 0.81
  stop when v(ack_row0) > 0.81 when v(ack_row2) > 0.81
  stop when v(ack_row0) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_row1) > 0.81 when v(ack_row2) > 0.81
  stop when v(ack_row1) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_row2) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col1) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col2) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col3) > 0.81
  stop when v(ack_col1) > 0.81 when v(ack_col2) > 0.81
  stop when v(ack_col1) > 0.81 when v(ack_col3) > 0.81
  stop when v(ack_col2) > 0.81 when v(ack_col3) > 0.81
  resume
  delete all
  let last = length(time) - 1
  let doubled = (v(ack_row0)[last] gt 0.81) * (v(ack_row1)[last] gt 0.81) + (v(ack_row0)[last] gt 0.81) * (v(ack_row2)[last] gt 0.81) + (v(ack_row0)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_row1)[last] gt 0.81) * (v(ack_row2)[last] gt 0.81) + (v(ack_row1)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_row2)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col1)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col2)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81) + (v(ack_col1)[last] gt 0.81) * (v(ack_col2)[last] gt 0.81) + (v(ack_col1)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81) + (v(ack_col2)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81)
  if doubled > 0
    let now = time[last]
    echo "$&now abort opening double_ack" >> handshake.log
    let failed = 1
  end
end
if failed < 1
  stop when v(bus_ack) < 0.81
  stop when time > $&limit_opening
  stop when v(ack_row0) > 0.81 when v(ack_row1) > 0.81
  stop when v(ack_row0) > 0.81 when v(ack_row2) > 0.81
  stop when v(ack_row0) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_row1) > 0.81 when v(ack_row2) > 0.81
  stop when v(ack_row1) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_row2) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col1) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col2) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col3) > 0.81
  stop when v(ack_col1) > 0.81 when v(ack_col2) > 0.81
  stop when v(ack_col1) > 0.81 when v(ack_col3) > 0.81
  stop when v(ack_col2) > 0.81 when v(ack_col3) > 0.81
  resume
  delete all
  let last = length(time) - 1
  let doubled = (v(ack_row0)[last] gt 0.81) * (v(ack_row1)[last] gt 0.81) + (v(ack_row0)[last] gt 0.81) * (v(ack_row2)[last] gt 0.81) + (v(ack_row0)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_row1)[last] gt 0.81) * (v(ack_row2)[last] gt 0.81) + (v(ack_row1)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_row2)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col1)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col2)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81) + (v(ack_col1)[last] gt 0.81) * (v(ack_col2)[last] gt 0.81) + (v(ack_col1)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81) + (v(ack_col2)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81)
  if doubled > 0
    let now = time[last]
    echo "$&now abort opening double_ack" >> handshake.log
    let failed = 1
  end
end
  let reads = reads + 1
  let now = time[length(time) - 1]
  if now > limit_opening
    echo "$&now timeout opening reads" >> handshake.log
    let failed = 1
    break
  end
end
if failed > 0
  break
end
let now = time[length(time) - 1]
echo "$&now done opening" >> handshake.log

* hold_a: last read of row 0 held across the first group's lag
let now = time[length(time) - 1]
echo "$&now case hold_a" >> handshake.log
let at = time[length(time) - 1] + 0.1n
alter vhoff dc = 1
alter vhon dc = $&at
if failed < 1
  stop when v(reqs) > 0.81
  stop when time > $&limit_opening
  stop when v(ack_row0) > 0.81 when v(ack_row1) > 0.81
  stop when v(ack_row0) > 0.81 when v(ack_row2) > 0.81
  stop when v(ack_row0) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_row1) > 0.81 when v(ack_row2) > 0.81
  stop when v(ack_row1) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_row2) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col1) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col2) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col3) > 0.81
  stop when v(ack_col1) > 0.81 when v(ack_col2) > 0.81
  stop when v(ack_col1) > 0.81 when v(ack_col3) > 0.81
  stop when v(ack_col2) > 0.81 when v(ack_col3) > 0.81
  resume
  delete all
  let last = length(time) - 1
  let doubled = (v(ack_row0)[last] gt 0.81) * (v(ack_row1)[last] gt 0.81) + (v(ack_row0)[last] gt 0.81) * (v(ack_row2)[last] gt 0.81) + (v(ack_row0)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_row1)[last] gt 0.81) * (v(ack_row2)[last] gt 0.81) + (v(ack_row1)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_row2)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col1)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col2)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81) + (v(ack_col1)[last] gt 0.81) * (v(ack_col2)[last] gt 0.81) + (v(ack_col1)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81) + (v(ack_col2)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81)
  if doubled > 0
    let now = time[last]
    echo "$&now abort hold_a double_ack" >> handshake.log
    let failed = 1
  end
end
let now = time[length(time) - 1]
if now > limit_opening
  echo "$&now timeout hold_a held_read" >> handshake.log
  let failed = 1
end
if failed > 0
  break
end
let now = time[length(time) - 1]
echo "$&now hold hold_a" >> handshake.log
let points = length(time)
let wait_first_0 = 1
let wait_first_1 = 1
while (wait_first_0 + wait_first_1) > 0
  set nostepsizelimit
  if wait_first_0 > 0
    stop when v(xt.xr1c0.out) < 1.0
  end
  if wait_first_1 > 0
    stop when v(xt.xr3c0.out) < 1.0
  end
  stop when time > $&limit_first
  resume
  delete all
  unset nostepsizelimit
  if wait_first_0 > 0
    stop when v(req_row_n1) < 0.81
  end
  if wait_first_1 > 0
    stop when v(req_row_n3) < 0.81
  end
  stop when time > $&limit_first
  stop when v(ack_row0) > 0.81 when v(ack_row1) > 0.81
  stop when v(ack_row0) > 0.81 when v(ack_row2) > 0.81
  stop when v(ack_row0) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_row1) > 0.81 when v(ack_row2) > 0.81
  stop when v(ack_row1) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_row2) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col1) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col2) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col3) > 0.81
  stop when v(ack_col1) > 0.81 when v(ack_col2) > 0.81
  stop when v(ack_col1) > 0.81 when v(ack_col3) > 0.81
  stop when v(ack_col2) > 0.81 when v(ack_col3) > 0.81
  resume
  delete all
  let last = length(time) - 1
  let doubled = (v(ack_row0)[last] gt 0.81) * (v(ack_row1)[last] gt 0.81) + (v(ack_row0)[last] gt 0.81) * (v(ack_row2)[last] gt 0.81) + (v(ack_row0)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_row1)[last] gt 0.81) * (v(ack_row2)[last] gt 0.81) + (v(ack_row1)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_row2)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col1)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col2)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81) + (v(ack_col1)[last] gt 0.81) * (v(ack_col2)[last] gt 0.81) + (v(ack_col1)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81) + (v(ack_col2)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81)
  if doubled > 0
    let now = time[last]
    echo "$&now abort hold_a double_ack" >> handshake.log
    let failed = 1
  end
  if failed > 0
    break
  end
  let now = time[length(time) - 1]
  let seen = v(req_row_n1)[length(time) - 1]
  if seen < 0.81
    let wait_first_0 = 0
  end
  let seen = v(req_row_n3)[length(time) - 1]
  if seen < 0.81
    let wait_first_1 = 0
  end
  if now > limit_first
    echo "$&now timeout hold_a first" >> handshake.log
    let failed = 1
    break
  end
end
if failed > 0
  break
end
let at = time[length(time) - 1] + 2n
if failed < 1
  stop when time > $&at
  stop when time > 1
  stop when v(ack_row0) > 0.81 when v(ack_row1) > 0.81
  stop when v(ack_row0) > 0.81 when v(ack_row2) > 0.81
  stop when v(ack_row0) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_row1) > 0.81 when v(ack_row2) > 0.81
  stop when v(ack_row1) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_row2) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col1) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col2) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col3) > 0.81
  stop when v(ack_col1) > 0.81 when v(ack_col2) > 0.81
  stop when v(ack_col1) > 0.81 when v(ack_col3) > 0.81
  stop when v(ack_col2) > 0.81 when v(ack_col3) > 0.81
  resume
  delete all
  let last = length(time) - 1
  let doubled = (v(ack_row0)[last] gt 0.81) * (v(ack_row1)[last] gt 0.81) + (v(ack_row0)[last] gt 0.81) * (v(ack_row2)[last] gt 0.81) + (v(ack_row0)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_row1)[last] gt 0.81) * (v(ack_row2)[last] gt 0.81) + (v(ack_row1)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_row2)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col1)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col2)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81) + (v(ack_col1)[last] gt 0.81) * (v(ack_col2)[last] gt 0.81) + (v(ack_col1)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81) + (v(ack_col2)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81)
  if doubled > 0
    let now = time[last]
    echo "$&now abort hold_a double_ack" >> handshake.log
    let failed = 1
  end
end
if failed > 0
  break
end
let held_points = length(time) - points
let at = time[length(time) - 1] + 0.1n
alter vhoff dc = $&at
let now = time[length(time) - 1]
echo "$&now free hold_a $&held_points" >> handshake.log
let now = time[length(time) - 1]
echo "$&now done hold_a" >> handshake.log

* hold_b: the read of pixel 12 held across the second group's lag
let now = time[length(time) - 1]
echo "$&now case hold_b" >> handshake.log
if failed < 1
  stop when v(ack_row3) > 0.81
  stop when time > $&limit_first
  stop when v(ack_row0) > 0.81 when v(ack_row1) > 0.81
  stop when v(ack_row0) > 0.81 when v(ack_row2) > 0.81
  stop when v(ack_row0) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_row1) > 0.81 when v(ack_row2) > 0.81
  stop when v(ack_row1) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_row2) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col1) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col2) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col3) > 0.81
  stop when v(ack_col1) > 0.81 when v(ack_col2) > 0.81
  stop when v(ack_col1) > 0.81 when v(ack_col3) > 0.81
  stop when v(ack_col2) > 0.81 when v(ack_col3) > 0.81
  resume
  delete all
  let last = length(time) - 1
  let doubled = (v(ack_row0)[last] gt 0.81) * (v(ack_row1)[last] gt 0.81) + (v(ack_row0)[last] gt 0.81) * (v(ack_row2)[last] gt 0.81) + (v(ack_row0)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_row1)[last] gt 0.81) * (v(ack_row2)[last] gt 0.81) + (v(ack_row1)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_row2)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col1)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col2)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81) + (v(ack_col1)[last] gt 0.81) * (v(ack_col2)[last] gt 0.81) + (v(ack_col1)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81) + (v(ack_col2)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81)
  if doubled > 0
    let now = time[last]
    echo "$&now abort hold_b double_ack" >> handshake.log
    let failed = 1
  end
end
let at = time[length(time) - 1] + 0.1n
alter vhoff dc = 1
alter vhon dc = $&at
if failed < 1
  stop when v(reqs) > 0.81
  stop when time > $&limit_first
  stop when v(ack_row0) > 0.81 when v(ack_row1) > 0.81
  stop when v(ack_row0) > 0.81 when v(ack_row2) > 0.81
  stop when v(ack_row0) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_row1) > 0.81 when v(ack_row2) > 0.81
  stop when v(ack_row1) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_row2) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col1) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col2) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col3) > 0.81
  stop when v(ack_col1) > 0.81 when v(ack_col2) > 0.81
  stop when v(ack_col1) > 0.81 when v(ack_col3) > 0.81
  stop when v(ack_col2) > 0.81 when v(ack_col3) > 0.81
  resume
  delete all
  let last = length(time) - 1
  let doubled = (v(ack_row0)[last] gt 0.81) * (v(ack_row1)[last] gt 0.81) + (v(ack_row0)[last] gt 0.81) * (v(ack_row2)[last] gt 0.81) + (v(ack_row0)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_row1)[last] gt 0.81) * (v(ack_row2)[last] gt 0.81) + (v(ack_row1)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_row2)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col1)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col2)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81) + (v(ack_col1)[last] gt 0.81) * (v(ack_col2)[last] gt 0.81) + (v(ack_col1)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81) + (v(ack_col2)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81)
  if doubled > 0
    let now = time[last]
    echo "$&now abort hold_b double_ack" >> handshake.log
    let failed = 1
  end
end
let now = time[length(time) - 1]
if now > limit_first
  echo "$&now timeout hold_b held_read" >> handshake.log
  let failed = 1
end
if failed > 0
  break
end
let now = time[length(time) - 1]
echo "$&now hold hold_b" >> handshake.log
let points = length(time)
let wait_second_0 = 1
let wait_second_1 = 1
let wait_second_2 = 1
let wait_second_3 = 1
while (wait_second_0 + wait_second_1 + wait_second_2 + wait_second_3) > 0
  set nostepsizelimit
  if wait_second_0 > 0
    stop when v(xt.xr1c3.out) < 1.0
  end
  if wait_second_1 > 0
    stop when v(xt.xr2c0.out) < 1.0
  end
  if wait_second_2 > 0
    stop when v(xt.xr3c1.out) < 1.0
  end
  if wait_second_3 > 0
    stop when v(xt.xr3c2.out) < 1.0
  end
  stop when time > $&limit_second
  resume
  delete all
  unset nostepsizelimit
  if wait_second_0 > 0
    stop when v(req_row_n1) < 0.81
  end
  if wait_second_1 > 0
    stop when v(req_row_n2) < 0.81
  end
  if wait_second_2 > 0
    stop when v(req_col_n1) < 0.81
  end
  if wait_second_3 > 0
    stop when v(req_col_n2) < 0.81
  end
  stop when time > $&limit_second
  stop when v(ack_row0) > 0.81 when v(ack_row1) > 0.81
  stop when v(ack_row0) > 0.81 when v(ack_row2) > 0.81
  stop when v(ack_row0) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_row1) > 0.81 when v(ack_row2) > 0.81
  stop when v(ack_row1) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_row2) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col1) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col2) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col3) > 0.81
  stop when v(ack_col1) > 0.81 when v(ack_col2) > 0.81
  stop when v(ack_col1) > 0.81 when v(ack_col3) > 0.81
  stop when v(ack_col2) > 0.81 when v(ack_col3) > 0.81
  resume
  delete all
  let last = length(time) - 1
  let doubled = (v(ack_row0)[last] gt 0.81) * (v(ack_row1)[last] gt 0.81) + (v(ack_row0)[last] gt 0.81) * (v(ack_row2)[last] gt 0.81) + (v(ack_row0)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_row1)[last] gt 0.81) * (v(ack_row2)[last] gt 0.81) + (v(ack_row1)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_row2)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col1)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col2)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81) + (v(ack_col1)[last] gt 0.81) * (v(ack_col2)[last] gt 0.81) + (v(ack_col1)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81) + (v(ack_col2)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81)
  if doubled > 0
    let now = time[last]
    echo "$&now abort hold_b double_ack" >> handshake.log
    let failed = 1
  end
  if failed > 0
    break
  end
  let now = time[length(time) - 1]
  let seen = v(req_row_n1)[length(time) - 1]
  if seen < 0.81
    let wait_second_0 = 0
  end
  let seen = v(req_row_n2)[length(time) - 1]
  if seen < 0.81
    let wait_second_1 = 0
  end
  let seen = v(req_col_n1)[length(time) - 1]
  if seen < 0.81
    let wait_second_2 = 0
  end
  let seen = v(req_col_n2)[length(time) - 1]
  if seen < 0.81
    let wait_second_3 = 0
  end
  if now > limit_second
    echo "$&now timeout hold_b second" >> handshake.log
    let failed = 1
    break
  end
end
if failed > 0
  break
end
let at = time[length(time) - 1] + 2n
if failed < 1
  stop when time > $&at
  stop when time > 1
  stop when v(ack_row0) > 0.81 when v(ack_row1) > 0.81
  stop when v(ack_row0) > 0.81 when v(ack_row2) > 0.81
  stop when v(ack_row0) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_row1) > 0.81 when v(ack_row2) > 0.81
  stop when v(ack_row1) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_row2) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col1) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col2) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col3) > 0.81
  stop when v(ack_col1) > 0.81 when v(ack_col2) > 0.81
  stop when v(ack_col1) > 0.81 when v(ack_col3) > 0.81
  stop when v(ack_col2) > 0.81 when v(ack_col3) > 0.81
  resume
  delete all
  let last = length(time) - 1
  let doubled = (v(ack_row0)[last] gt 0.81) * (v(ack_row1)[last] gt 0.81) + (v(ack_row0)[last] gt 0.81) * (v(ack_row2)[last] gt 0.81) + (v(ack_row0)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_row1)[last] gt 0.81) * (v(ack_row2)[last] gt 0.81) + (v(ack_row1)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_row2)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col1)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col2)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81) + (v(ack_col1)[last] gt 0.81) * (v(ack_col2)[last] gt 0.81) + (v(ack_col1)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81) + (v(ack_col2)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81)
  if doubled > 0
    let now = time[last]
    echo "$&now abort hold_b double_ack" >> handshake.log
    let failed = 1
  end
end
if failed > 0
  break
end
let held_points = length(time) - points
let at = time[length(time) - 1] + 0.1n
alter vhoff dc = $&at
let at = at + 0.3n
alter vfoff dc = 1
alter vfon dc = $&at
let now = time[length(time) - 1]
echo "$&now free hold_b $&held_points" >> handshake.log
let at = time[length(time) - 1] + 0.2n
alter vwoff dc = $&at
if failed < 1
  stop when v(reqs) < 0.81
  stop when time > $&limit_second
  stop when v(ack_row0) > 0.81 when v(ack_row1) > 0.81
  stop when v(ack_row0) > 0.81 when v(ack_row2) > 0.81
  stop when v(ack_row0) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_row1) > 0.81 when v(ack_row2) > 0.81
  stop when v(ack_row1) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_row2) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col1) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col2) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col3) > 0.81
  stop when v(ack_col1) > 0.81 when v(ack_col2) > 0.81
  stop when v(ack_col1) > 0.81 when v(ack_col3) > 0.81
  stop when v(ack_col2) > 0.81 when v(ack_col3) > 0.81
  resume
  delete all
  let last = length(time) - 1
  let doubled = (v(ack_row0)[last] gt 0.81) * (v(ack_row1)[last] gt 0.81) + (v(ack_row0)[last] gt 0.81) * (v(ack_row2)[last] gt 0.81) + (v(ack_row0)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_row1)[last] gt 0.81) * (v(ack_row2)[last] gt 0.81) + (v(ack_row1)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_row2)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col1)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col2)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81) + (v(ack_col1)[last] gt 0.81) * (v(ack_col2)[last] gt 0.81) + (v(ack_col1)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81) + (v(ack_col2)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81)
  if doubled > 0
    let now = time[last]
    echo "$&now abort hold_b double_ack" >> handshake.log
    let failed = 1
  end
end
let at = time[length(time) - 1] + 20n
alter vfoff dc = $&at
let now = time[length(time) - 1]
echo "$&now done hold_b" >> handshake.log

* window: the masked pixels fire wholly while win is low
let now = time[length(time) - 1]
echo "$&now case window" >> handshake.log
if failed < 1
  stop when v(ack_row1) > 0.81
  stop when time > $&limit_second
  stop when v(ack_row0) > 0.81 when v(ack_row1) > 0.81
  stop when v(ack_row0) > 0.81 when v(ack_row2) > 0.81
  stop when v(ack_row0) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_row1) > 0.81 when v(ack_row2) > 0.81
  stop when v(ack_row1) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_row2) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col1) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col2) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col3) > 0.81
  stop when v(ack_col1) > 0.81 when v(ack_col2) > 0.81
  stop when v(ack_col1) > 0.81 when v(ack_col3) > 0.81
  stop when v(ack_col2) > 0.81 when v(ack_col3) > 0.81
  resume
  delete all
  let last = length(time) - 1
  let doubled = (v(ack_row0)[last] gt 0.81) * (v(ack_row1)[last] gt 0.81) + (v(ack_row0)[last] gt 0.81) * (v(ack_row2)[last] gt 0.81) + (v(ack_row0)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_row1)[last] gt 0.81) * (v(ack_row2)[last] gt 0.81) + (v(ack_row1)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_row2)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col1)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col2)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81) + (v(ack_col1)[last] gt 0.81) * (v(ack_col2)[last] gt 0.81) + (v(ack_col1)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81) + (v(ack_col2)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81)
  if doubled > 0
    let now = time[last]
    echo "$&now abort window double_ack" >> handshake.log
    let failed = 1
  end
end
let at = time[length(time) - 1] + 0.1n
alter vhoff dc = 1
alter vhon dc = $&at
if failed < 1
  stop when v(reqs) > 0.81
  stop when time > $&limit_second
  stop when v(ack_row0) > 0.81 when v(ack_row1) > 0.81
  stop when v(ack_row0) > 0.81 when v(ack_row2) > 0.81
  stop when v(ack_row0) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_row1) > 0.81 when v(ack_row2) > 0.81
  stop when v(ack_row1) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_row2) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col1) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col2) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col3) > 0.81
  stop when v(ack_col1) > 0.81 when v(ack_col2) > 0.81
  stop when v(ack_col1) > 0.81 when v(ack_col3) > 0.81
  stop when v(ack_col2) > 0.81 when v(ack_col3) > 0.81
  resume
  delete all
  let last = length(time) - 1
  let doubled = (v(ack_row0)[last] gt 0.81) * (v(ack_row1)[last] gt 0.81) + (v(ack_row0)[last] gt 0.81) * (v(ack_row2)[last] gt 0.81) + (v(ack_row0)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_row1)[last] gt 0.81) * (v(ack_row2)[last] gt 0.81) + (v(ack_row1)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_row2)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col1)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col2)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81) + (v(ack_col1)[last] gt 0.81) * (v(ack_col2)[last] gt 0.81) + (v(ack_col1)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81) + (v(ack_col2)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81)
  if doubled > 0
    let now = time[last]
    echo "$&now abort window double_ack" >> handshake.log
    let failed = 1
  end
end
let now = time[length(time) - 1]
if now > limit_second
  echo "$&now timeout window held_read" >> handshake.log
  let failed = 1
end
if failed > 0
  break
end
let now = time[length(time) - 1]
echo "$&now hold hold_c" >> handshake.log
let points = length(time)
let wait_masked_up_0 = 1
let wait_masked_up_1 = 1
while (wait_masked_up_0 + wait_masked_up_1) > 0
  set nostepsizelimit
  if wait_masked_up_0 > 0
    stop when v(xt.xr2c2.out) < 1.0
  end
  if wait_masked_up_1 > 0
    stop when v(xt.xr2c3.out) < 1.0
  end
  stop when time > $&limit_masked
  resume
  delete all
  unset nostepsizelimit
  if wait_masked_up_0 > 0
    stop when v(xt.xr2c2.spike) > 0.81
  end
  if wait_masked_up_1 > 0
    stop when v(xt.xr2c3.spike) > 0.81
  end
  stop when time > $&limit_masked
  stop when v(ack_row0) > 0.81 when v(ack_row1) > 0.81
  stop when v(ack_row0) > 0.81 when v(ack_row2) > 0.81
  stop when v(ack_row0) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_row1) > 0.81 when v(ack_row2) > 0.81
  stop when v(ack_row1) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_row2) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col1) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col2) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col3) > 0.81
  stop when v(ack_col1) > 0.81 when v(ack_col2) > 0.81
  stop when v(ack_col1) > 0.81 when v(ack_col3) > 0.81
  stop when v(ack_col2) > 0.81 when v(ack_col3) > 0.81
  resume
  delete all
  let last = length(time) - 1
  let doubled = (v(ack_row0)[last] gt 0.81) * (v(ack_row1)[last] gt 0.81) + (v(ack_row0)[last] gt 0.81) * (v(ack_row2)[last] gt 0.81) + (v(ack_row0)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_row1)[last] gt 0.81) * (v(ack_row2)[last] gt 0.81) + (v(ack_row1)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_row2)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col1)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col2)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81) + (v(ack_col1)[last] gt 0.81) * (v(ack_col2)[last] gt 0.81) + (v(ack_col1)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81) + (v(ack_col2)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81)
  if doubled > 0
    let now = time[last]
    echo "$&now abort window double_ack" >> handshake.log
    let failed = 1
  end
  if failed > 0
    break
  end
  let now = time[length(time) - 1]
  let seen = v(xt.xr2c2.spike)[length(time) - 1]
  if seen > 0.81
    let wait_masked_up_0 = 0
  end
  let seen = v(xt.xr2c3.spike)[length(time) - 1]
  if seen > 0.81
    let wait_masked_up_1 = 0
  end
  if now > limit_masked
    echo "$&now timeout window masked_up" >> handshake.log
    let failed = 1
    break
  end
end
if failed > 0
  break
end
let wait_masked_down_0 = 1
let wait_masked_down_1 = 1
while (wait_masked_down_0 + wait_masked_down_1) > 0
  set nostepsizelimit
  if wait_masked_down_0 > 0
    stop when v(xt.xr2c2.spike) < 0.81
  end
  if wait_masked_down_1 > 0
    stop when v(xt.xr2c3.spike) < 0.81
  end
  stop when time > $&limit_masked
  stop when v(ack_row0) > 0.81 when v(ack_row1) > 0.81
  stop when v(ack_row0) > 0.81 when v(ack_row2) > 0.81
  stop when v(ack_row0) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_row1) > 0.81 when v(ack_row2) > 0.81
  stop when v(ack_row1) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_row2) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col1) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col2) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col3) > 0.81
  stop when v(ack_col1) > 0.81 when v(ack_col2) > 0.81
  stop when v(ack_col1) > 0.81 when v(ack_col3) > 0.81
  stop when v(ack_col2) > 0.81 when v(ack_col3) > 0.81
  resume
  delete all
  let last = length(time) - 1
  let doubled = (v(ack_row0)[last] gt 0.81) * (v(ack_row1)[last] gt 0.81) + (v(ack_row0)[last] gt 0.81) * (v(ack_row2)[last] gt 0.81) + (v(ack_row0)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_row1)[last] gt 0.81) * (v(ack_row2)[last] gt 0.81) + (v(ack_row1)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_row2)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col1)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col2)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81) + (v(ack_col1)[last] gt 0.81) * (v(ack_col2)[last] gt 0.81) + (v(ack_col1)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81) + (v(ack_col2)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81)
  if doubled > 0
    let now = time[last]
    echo "$&now abort window double_ack" >> handshake.log
    let failed = 1
  end
  if failed > 0
    break
  end
  let now = time[length(time) - 1]
  unset nostepsizelimit
  let seen = v(xt.xr2c2.spike)[length(time) - 1]
  if seen < 0.81
    let wait_masked_down_0 = 0
  end
  let seen = v(xt.xr2c3.spike)[length(time) - 1]
  if seen < 0.81
    let wait_masked_down_1 = 0
  end
  if now > limit_masked
    echo "$&now timeout window masked_down" >> handshake.log
    let failed = 1
    break
  end
end
if failed > 0
  break
end
let wait_window_up_0 = 1
let wait_window_up_1 = 1
let wait_window_up_2 = 1
let wait_window_up_3 = 1
while (wait_window_up_0 + wait_window_up_1 + wait_window_up_2 + wait_window_up_3) > 0
  set nostepsizelimit
  if wait_window_up_0 > 0
    stop when v(xt.xr1c1.out) < 1.0
  end
  if wait_window_up_1 > 0
    stop when v(xt.xr1c2.out) < 1.0
  end
  if wait_window_up_2 > 0
    stop when v(xt.xr2c1.out) < 1.0
  end
  if wait_window_up_3 > 0
    stop when v(xt.xr3c3.out) < 1.0
  end
  stop when time > $&limit_window
  resume
  delete all
  unset nostepsizelimit
  if wait_window_up_0 > 0
    stop when v(xt.xr1c1.spike) > 0.81
  end
  if wait_window_up_1 > 0
    stop when v(xt.xr1c2.spike) > 0.81
  end
  if wait_window_up_2 > 0
    stop when v(xt.xr2c1.spike) > 0.81
  end
  if wait_window_up_3 > 0
    stop when v(xt.xr3c3.spike) > 0.81
  end
  stop when time > $&limit_window
  stop when v(ack_row0) > 0.81 when v(ack_row1) > 0.81
  stop when v(ack_row0) > 0.81 when v(ack_row2) > 0.81
  stop when v(ack_row0) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_row1) > 0.81 when v(ack_row2) > 0.81
  stop when v(ack_row1) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_row2) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col1) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col2) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col3) > 0.81
  stop when v(ack_col1) > 0.81 when v(ack_col2) > 0.81
  stop when v(ack_col1) > 0.81 when v(ack_col3) > 0.81
  stop when v(ack_col2) > 0.81 when v(ack_col3) > 0.81
  resume
  delete all
  let last = length(time) - 1
  let doubled = (v(ack_row0)[last] gt 0.81) * (v(ack_row1)[last] gt 0.81) + (v(ack_row0)[last] gt 0.81) * (v(ack_row2)[last] gt 0.81) + (v(ack_row0)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_row1)[last] gt 0.81) * (v(ack_row2)[last] gt 0.81) + (v(ack_row1)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_row2)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col1)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col2)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81) + (v(ack_col1)[last] gt 0.81) * (v(ack_col2)[last] gt 0.81) + (v(ack_col1)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81) + (v(ack_col2)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81)
  if doubled > 0
    let now = time[last]
    echo "$&now abort window double_ack" >> handshake.log
    let failed = 1
  end
  if failed > 0
    break
  end
  let now = time[length(time) - 1]
  let seen = v(xt.xr1c1.spike)[length(time) - 1]
  if seen > 0.81
    let wait_window_up_0 = 0
  end
  let seen = v(xt.xr1c2.spike)[length(time) - 1]
  if seen > 0.81
    let wait_window_up_1 = 0
  end
  let seen = v(xt.xr2c1.spike)[length(time) - 1]
  if seen > 0.81
    let wait_window_up_2 = 0
  end
  let seen = v(xt.xr3c3.spike)[length(time) - 1]
  if seen > 0.81
    let wait_window_up_3 = 0
  end
  if now > limit_window
    echo "$&now timeout window window_up" >> handshake.log
    let failed = 1
    break
  end
end
if failed > 0
  break
end
let won_at = time[length(time) - 1] + 1n
alter vwon dc = $&won_at
let now = time[length(time) - 1]
echo "$&now done window" >> handshake.log

* hold_c: the window group arrives at the held read
let now = time[length(time) - 1]
echo "$&now case hold_c" >> handshake.log
let wait_window_events_0 = 1
let wait_window_events_1 = 1
let wait_window_events_2 = 1
let wait_window_events_3 = 1
while (wait_window_events_0 + wait_window_events_1 + wait_window_events_2 + wait_window_events_3) > 0
  if wait_window_events_0 > 0
    stop when v(req_col_n1) < 0.81
  end
  if wait_window_events_1 > 0
    stop when v(req_col_n2) < 0.81
  end
  if wait_window_events_2 > 0
    stop when v(req_row_n2) < 0.81
  end
  if wait_window_events_3 > 0
    stop when v(req_row_n3) < 0.81
  end
  stop when time > $&limit_window
  stop when v(ack_row0) > 0.81 when v(ack_row1) > 0.81
  stop when v(ack_row0) > 0.81 when v(ack_row2) > 0.81
  stop when v(ack_row0) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_row1) > 0.81 when v(ack_row2) > 0.81
  stop when v(ack_row1) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_row2) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col1) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col2) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col3) > 0.81
  stop when v(ack_col1) > 0.81 when v(ack_col2) > 0.81
  stop when v(ack_col1) > 0.81 when v(ack_col3) > 0.81
  stop when v(ack_col2) > 0.81 when v(ack_col3) > 0.81
  resume
  delete all
  let last = length(time) - 1
  let doubled = (v(ack_row0)[last] gt 0.81) * (v(ack_row1)[last] gt 0.81) + (v(ack_row0)[last] gt 0.81) * (v(ack_row2)[last] gt 0.81) + (v(ack_row0)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_row1)[last] gt 0.81) * (v(ack_row2)[last] gt 0.81) + (v(ack_row1)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_row2)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col1)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col2)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81) + (v(ack_col1)[last] gt 0.81) * (v(ack_col2)[last] gt 0.81) + (v(ack_col1)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81) + (v(ack_col2)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81)
  if doubled > 0
    let now = time[last]
    echo "$&now abort hold_c double_ack" >> handshake.log
    let failed = 1
  end
  if failed > 0
    break
  end
  let now = time[length(time) - 1]
  let seen = v(req_col_n1)[length(time) - 1]
  if seen < 0.81
    let wait_window_events_0 = 0
  end
  let seen = v(req_col_n2)[length(time) - 1]
  if seen < 0.81
    let wait_window_events_1 = 0
  end
  let seen = v(req_row_n2)[length(time) - 1]
  if seen < 0.81
    let wait_window_events_2 = 0
  end
  let seen = v(req_row_n3)[length(time) - 1]
  if seen < 0.81
    let wait_window_events_3 = 0
  end
  if now > limit_window
    echo "$&now timeout hold_c window_events" >> handshake.log
    let failed = 1
    break
  end
end
if failed > 0
  break
end
let at = time[length(time) - 1] + 2n
if failed < 1
  stop when time > $&at
  stop when time > 1
  stop when v(ack_row0) > 0.81 when v(ack_row1) > 0.81
  stop when v(ack_row0) > 0.81 when v(ack_row2) > 0.81
  stop when v(ack_row0) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_row1) > 0.81 when v(ack_row2) > 0.81
  stop when v(ack_row1) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_row2) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col1) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col2) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col3) > 0.81
  stop when v(ack_col1) > 0.81 when v(ack_col2) > 0.81
  stop when v(ack_col1) > 0.81 when v(ack_col3) > 0.81
  stop when v(ack_col2) > 0.81 when v(ack_col3) > 0.81
  resume
  delete all
  let last = length(time) - 1
  let doubled = (v(ack_row0)[last] gt 0.81) * (v(ack_row1)[last] gt 0.81) + (v(ack_row0)[last] gt 0.81) * (v(ack_row2)[last] gt 0.81) + (v(ack_row0)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_row1)[last] gt 0.81) * (v(ack_row2)[last] gt 0.81) + (v(ack_row1)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_row2)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col1)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col2)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81) + (v(ack_col1)[last] gt 0.81) * (v(ack_col2)[last] gt 0.81) + (v(ack_col1)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81) + (v(ack_col2)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81)
  if doubled > 0
    let now = time[last]
    echo "$&now abort hold_c double_ack" >> handshake.log
    let failed = 1
  end
end
if failed > 0
  break
end
let held_points = length(time) - points
let at = time[length(time) - 1] + 0.1n
alter vhoff dc = $&at
let now = time[length(time) - 1]
echo "$&now free hold_c $&held_points" >> handshake.log
let now = time[length(time) - 1]
echo "$&now done hold_c" >> handshake.log

* drain
let now = time[length(time) - 1]
echo "$&now case drain" >> handshake.log
let at = time[length(time) - 1] + 5n
if failed < 1
  stop when time > $&at
  stop when time > $&limit_drain
  stop when v(ack_row0) > 0.81 when v(ack_row1) > 0.81
  stop when v(ack_row0) > 0.81 when v(ack_row2) > 0.81
  stop when v(ack_row0) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_row1) > 0.81 when v(ack_row2) > 0.81
  stop when v(ack_row1) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_row2) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col1) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col2) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col3) > 0.81
  stop when v(ack_col1) > 0.81 when v(ack_col2) > 0.81
  stop when v(ack_col1) > 0.81 when v(ack_col3) > 0.81
  stop when v(ack_col2) > 0.81 when v(ack_col3) > 0.81
  resume
  delete all
  let last = length(time) - 1
  let doubled = (v(ack_row0)[last] gt 0.81) * (v(ack_row1)[last] gt 0.81) + (v(ack_row0)[last] gt 0.81) * (v(ack_row2)[last] gt 0.81) + (v(ack_row0)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_row1)[last] gt 0.81) * (v(ack_row2)[last] gt 0.81) + (v(ack_row1)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_row2)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col1)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col2)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81) + (v(ack_col1)[last] gt 0.81) * (v(ack_col2)[last] gt 0.81) + (v(ack_col1)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81) + (v(ack_col2)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81)
  if doubled > 0
    let now = time[last]
    echo "$&now abort drain double_ack" >> handshake.log
    let failed = 1
  end
end
if failed < 1
  stop when v(idle) > 0.81
  stop when time > $&limit_drain
  stop when v(ack_row0) > 0.81 when v(ack_row1) > 0.81
  stop when v(ack_row0) > 0.81 when v(ack_row2) > 0.81
  stop when v(ack_row0) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_row1) > 0.81 when v(ack_row2) > 0.81
  stop when v(ack_row1) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_row2) > 0.81 when v(ack_row3) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col1) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col2) > 0.81
  stop when v(ack_col0) > 0.81 when v(ack_col3) > 0.81
  stop when v(ack_col1) > 0.81 when v(ack_col2) > 0.81
  stop when v(ack_col1) > 0.81 when v(ack_col3) > 0.81
  stop when v(ack_col2) > 0.81 when v(ack_col3) > 0.81
  resume
  delete all
  let last = length(time) - 1
  let doubled = (v(ack_row0)[last] gt 0.81) * (v(ack_row1)[last] gt 0.81) + (v(ack_row0)[last] gt 0.81) * (v(ack_row2)[last] gt 0.81) + (v(ack_row0)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_row1)[last] gt 0.81) * (v(ack_row2)[last] gt 0.81) + (v(ack_row1)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_row2)[last] gt 0.81) * (v(ack_row3)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col1)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col2)[last] gt 0.81) + (v(ack_col0)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81) + (v(ack_col1)[last] gt 0.81) * (v(ack_col2)[last] gt 0.81) + (v(ack_col1)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81) + (v(ack_col2)[last] gt 0.81) * (v(ack_col3)[last] gt 0.81)
  if doubled > 0
    let now = time[last]
    echo "$&now abort drain double_ack" >> handshake.log
    let failed = 1
  end
end
let now = time[length(time) - 1]
if now > limit_drain
  echo "$&now timeout drain idle" >> handshake.log
  let failed = 1
end
if failed > 0
  break
end
let now = time[length(time) - 1]
echo "$&now done drain" >> handshake.log

break
end

let now = time[length(time) - 1]
echo "$&now end" >> handshake.log
write handshake_bus.raw v(row_req) v(col_req) v(bus_ack) v(rst_n) v(win) v(raddr0) v(raddr1) v(caddr0) v(caddr1)
write handshake_lines.raw v(ack_row0) v(ack_row1) v(ack_row2) v(ack_row3) v(rst_row0) v(rst_row1) v(rst_row2) v(rst_row3) v(req_row_n0) v(req_row_n1) v(req_row_n2) v(req_row_n3) v(ack_col0) v(ack_col1) v(ack_col2) v(ack_col3) v(rst_col0) v(rst_col1) v(rst_col2) v(rst_col3) v(req_col_n0) v(req_col_n1) v(req_col_n2) v(req_col_n3)
write handshake_pixels.raw v(xt.xr0c0.spike) v(xt.xr0c0.event) v(xt.xr0c0.armed) v(xt.xr0c1.spike) v(xt.xr0c1.event) v(xt.xr0c1.armed) v(xt.xr0c2.spike) v(xt.xr0c2.event) v(xt.xr0c2.armed) v(xt.xr0c3.spike) v(xt.xr0c3.event) v(xt.xr0c3.armed) v(xt.xr1c0.spike) v(xt.xr1c0.event) v(xt.xr1c0.armed) v(xt.xr1c1.spike) v(xt.xr1c1.event) v(xt.xr1c1.armed) v(xt.xr1c2.spike) v(xt.xr1c2.event) v(xt.xr1c2.armed) v(xt.xr1c3.spike) v(xt.xr1c3.event) v(xt.xr1c3.armed) v(xt.xr2c0.spike) v(xt.xr2c0.event) v(xt.xr2c0.armed) v(xt.xr2c1.spike) v(xt.xr2c1.event) v(xt.xr2c1.armed) v(xt.xr2c2.spike) v(xt.xr2c2.event) v(xt.xr2c2.armed) v(xt.xr2c3.spike) v(xt.xr2c3.event) v(xt.xr2c3.armed) v(xt.xr3c0.spike) v(xt.xr3c0.event) v(xt.xr3c0.armed) v(xt.xr3c1.spike) v(xt.xr3c1.event) v(xt.xr3c1.armed) v(xt.xr3c2.spike) v(xt.xr3c2.event) v(xt.xr3c2.armed) v(xt.xr3c3.spike) v(xt.xr3c3.event) v(xt.xr3c3.armed)
write handshake_arbiters.raw v(xre.g0) v(xre.g1) v(xre.g2) v(xre.g3) v(xre.xtree.gr1_0) v(xre.xtree.gr1_1) v(xre.rel_go) v(xre.xctl.mgo) v(xre.xtree.xa1_0.l0) v(xre.xtree.xa1_0.l1) v(xre.xtree.xa1_1.l0) v(xre.xtree.xa1_1.l1) v(xre.xtree.xa2_0.l0) v(xre.xtree.xa2_0.l1) v(xre.xctl.xmutex.l0) v(xre.xctl.xmutex.l1) v(xce.g0) v(xce.g1) v(xce.g2) v(xce.g3) v(xce.xtree.gr1_0) v(xce.xtree.gr1_1) v(xce.rel_go) v(xce.xctl.mgo) v(xce.xtree.xa1_0.l0) v(xce.xtree.xa1_0.l1) v(xce.xtree.xa1_1.l0) v(xce.xtree.xa1_1.l1) v(xce.xtree.xa2_0.l0) v(xce.xtree.xa2_0.l1) v(xce.xctl.xmutex.l0) v(xce.xctl.xmutex.l1)

* the window edge after the last window spike, measured here to compare
* with the judge's own; a run that stopped early prints the zero
let win_late_deck_ns = 0
if failed < 1
  meas tran t_won when v(win) = 0.81 rise=2
  let last_window = 0
  meas tran t_spike5 when v(xt.xr1c1.spike) = 0.81 rise=1
  if t_spike5 > last_window
    let last_window = t_spike5
  end
  meas tran t_spike6 when v(xt.xr1c2.spike) = 0.81 rise=1
  if t_spike6 > last_window
    let last_window = t_spike6
  end
  meas tran t_spike9 when v(xt.xr2c1.spike) = 0.81 rise=1
  if t_spike9 > last_window
    let last_window = t_spike9
  end
  meas tran t_spike15 when v(xt.xr3c3.spike) = 0.81 rise=1
  if t_spike15 > last_window
    let last_window = t_spike15
  end
  let win_late_deck_ns = (t_won - last_window) * 1e9
end
echo "win_late_deck_ns = $&win_late_deck_ns"
.endc

.end
