* edgesweep.sp : 16-row edge, part 2 of its pattern: sweep and withdrawn request
* ----------------------------------------------------------------------------
* The edge, its loaded lines, requesters and receiver are in edge16_bench.inc;
* edgepattern.sp plays part 1. This part starts from a reset of its own.
*
* sweep: line 6 is read while line 14 or 15, in the other half, waits (14 at
* the even points, 15 at the odd ones, so that every line of the edge is
* requested in one part or the other); line 7, the sibling of line 6, is
* requested at an offset from the predicted fall of line 6's acknowledge, so
* that it comes before or after the tree hands over.
* The winner is read next and the loser after it. The edge returns to idle
* before every point, so each point is judged on its own: the point nearest
* the hand-over may change its winner between step controls without moving
* the others. A read of line 6 alone first times the fall of its acknowledge
* after bus_ack, and each point times it again for the next.
*
* withdrawn: line 3 lets go after the chip request and before bus_ack, which
* the receiver raises 5 ns after the chip request.

* step control, chosen by the convergence ladder (doc/aer.rst, section 12);
* make ladder rewrites this line and the tran line's step limit
.option klu trtol=1 reltol=1e-3
.include $ROOT/benches/row_line.inc
.include $ROOT/benches/edge16_bench.inc

.control
* only the vectors that the judge and this script read are kept
save v(idle) v(req) v(bus_ack) v(rst_n) v(addr0) v(addr1) v(addr2) v(addr3)
save v(ack_far0) v(rst_far0) v(ev0)
save v(ack_far1) v(rst_far1) v(ev1)
save v(ack_far2) v(rst_far2) v(ev2)
save v(ack_far3) v(rst_far3) v(ev3)
save v(ack_far4) v(rst_far4) v(ev4)
save v(ack_far5) v(rst_far5) v(ev5)
save v(ack_far6) v(rst_far6) v(ev6)
save v(ack_far7) v(rst_far7) v(ev7)
save v(ack_far8) v(rst_far8) v(ev8)
save v(ack_far9) v(rst_far9) v(ev9)
save v(ack_far10) v(rst_far10) v(ev10)
save v(ack_far11) v(rst_far11) v(ev11)
save v(ack_far12) v(rst_far12) v(ev12)
save v(ack_far13) v(rst_far13) v(ev13)
save v(ack_far14) v(rst_far14) v(ev14)
save v(ack_far15) v(rst_far15) v(ev15)
save v(xdut.g0) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4) v(xdut.g5) v(xdut.g6) v(xdut.g7)
save v(xdut.g8) v(xdut.g9) v(xdut.g10) v(xdut.g11) v(xdut.g12) v(xdut.g13) v(xdut.g14) v(xdut.g15)
save v(xdut.xtree.gr1_0) v(xdut.xtree.gr1_1) v(xdut.xtree.gr1_2) v(xdut.xtree.gr1_3) v(xdut.xtree.gr1_4) v(xdut.xtree.gr1_5) v(xdut.xtree.gr1_6) v(xdut.xtree.gr1_7)
save v(xdut.xtree.gr2_0) v(xdut.xtree.gr2_1) v(xdut.xtree.gr2_2) v(xdut.xtree.gr2_3) v(xdut.xtree.gr3_0) v(xdut.xtree.gr3_1) v(xdut.rel_go) v(xdut.xctl.mgo)
save v(xdut.xtree.xa1_0.l0) v(xdut.xtree.xa1_0.l1) v(xdut.xtree.xa1_1.l0) v(xdut.xtree.xa1_1.l1)
save v(xdut.xtree.xa1_2.l0) v(xdut.xtree.xa1_2.l1) v(xdut.xtree.xa1_3.l0) v(xdut.xtree.xa1_3.l1)
save v(xdut.xtree.xa1_4.l0) v(xdut.xtree.xa1_4.l1) v(xdut.xtree.xa1_5.l0) v(xdut.xtree.xa1_5.l1)
save v(xdut.xtree.xa1_6.l0) v(xdut.xtree.xa1_6.l1) v(xdut.xtree.xa1_7.l0) v(xdut.xtree.xa1_7.l1)
save v(xdut.xtree.xa2_0.l0) v(xdut.xtree.xa2_0.l1) v(xdut.xtree.xa2_1.l0) v(xdut.xtree.xa2_1.l1)
save v(xdut.xtree.xa2_2.l0) v(xdut.xtree.xa2_2.l1) v(xdut.xtree.xa2_3.l0) v(xdut.xtree.xa2_3.l1)
save v(xdut.xtree.xa3_0.l0) v(xdut.xtree.xa3_0.l1) v(xdut.xtree.xa3_1.l0) v(xdut.xtree.xa3_1.l1)
save v(xdut.xtree.xa4_0.l0) v(xdut.xtree.xa4_0.l1) v(xdut.xctl.xmutex.l0) v(xdut.xctl.xmutex.l1)

* the script's own actions, times in seconds; every edge comes from the waveforms
echo "sweep edge16" > edgepattern.log
let limit = 1
* time-outs from the start of the calibrating read, of each point and of
* the withdrawn case, 1.5 times the longest span of each at the nine points,
* rounded up to 10 ns (make edge prints both; doc/aer.rst, section 8); a run
* that stalls ends at the first of them
let wait_calibrate = 50n
let wait_point = 150n
let wait_withdrawn = 50n
* request counts, one for each line
let asked0 = 1
let asked1 = 1
let asked2 = 1
let asked3 = 1
let asked4 = 1
let asked5 = 1
let asked6 = 1
let asked7 = 1
let asked8 = 1
let asked9 = 1
let asked10 = 1
let asked11 = 1
let asked12 = 1
let asked13 = 1
let asked14 = 1
let asked15 = 1
let sibling = 7

while 1

  * power-up reset, which ends at 10 ns; steps are held to 0.4 ns, as in
  * part 1
  stop when time > 12n
  tran 1n 20u 0 0.4n
  delete all

  * sweep, calibrating read of line 6 alone
  let now = time[length(time) - 1]
  echo "$&now case sweep" >> edgepattern.log
  let limit = now + wait_calibrate
  let at = now + 0.1n
  let asked6 = asked6 + 1
  alter vat6 dc = $&at
  alter vgen6 dc = $&asked6
  stop when v(bus_ack) > 0.81
  stop when time > $&limit
  resume
  delete all
  stop when v(bus_ack) < 0.81
  stop when time > $&limit
  resume
  delete all
  stop when v(idle) > 0.81
  stop when time > $&limit
  resume
  delete all
  let now = time[length(time) - 1]
  if now > limit
    echo "$&now timeout sweep calibration" >> edgepattern.log
    break
  end
  meas tran bus_first when v(bus_ack) = 0.81 fall=LAST
  meas tran ack_first when v(ack_far6) = 0.81 fall=LAST
  let delay = ack_first - bus_first

  * the points, each from idle
  let point = 0
  while point < 8
    let now = time[length(time) - 1]
    let limit = now + wait_point
    let at = now + 0.1n
    let asked6 = asked6 + 1
    alter vat6 dc = $&at
    alter vgen6 dc = $&asked6
    stop when v(ack_far6) > 0.81
    stop when time > $&limit
    resume
    delete all
    let other = 14 + point - 2 * floor(point / 2)
    let at = time[length(time) - 1] + 0.5n
    let count = asked$&other + 1
    let asked$&other = count
    alter vat$&other dc = $&at
    alter vgen$&other dc = $&count
    stop when v(bus_ack) > 0.81
    stop when time > $&limit
    resume
    delete all
    stop when v(bus_ack) < 0.81
    stop when time > $&limit
    resume
    delete all
    meas tran bus_point$&point when v(bus_ack) = 0.81 fall=LAST
    let tbus = bus_point$&point
    let offset = point * 0.2n - 0.6n
    let at = tbus + delay + offset
    echo "$&at point $&point $&offset $&sibling $&other" >> edgepattern.log
    let asked7 = asked7 + 1
    alter vat7 dc = $&at
    alter vgen7 dc = $&asked7
    stop when v(idle) > 0.81
    stop when time > $&limit
    resume
    delete all
    if time[length(time) - 1] > limit
      break
    end
    meas tran ack_point$&point when v(ack_far6) = 0.81 fall=LAST
    let delay = ack_point$&point - tbus
    let point = point + 1
  end
  let now = time[length(time) - 1]
  if now > limit
    echo "$&now timeout sweep point$&point" >> edgepattern.log
    break
  end
  echo "$&now done sweep" >> edgepattern.log

  * withdrawn
  let now = time[length(time) - 1]
  echo "$&now case withdrawn" >> edgepattern.log
  let limit = now + wait_withdrawn
  alter vstall dc = 1
  let at = time[length(time) - 1] + 0.1n
  let asked3 = asked3 + 1
  alter vat3 dc = $&at
  alter vgen3 dc = $&asked3
  stop when v(req) > 0.81
  stop when time > $&limit
  resume
  delete all
  let at = time[length(time) - 1] + 1n
  alter vwd3 dc = $&at
  let at = time[length(time) - 1] + 5n
  alter vfon dc = $&at
  alter vfoff dc = 1
  stop when v(req) < 0.81
  stop when time > $&limit
  resume
  delete all
  let at = time[length(time) - 1] + 0.1n
  alter vfoff dc = $&at
  stop when v(idle) > 0.81
  stop when time > $&limit
  resume
  delete all
  let now = time[length(time) - 1]
  if now > limit
    echo "$&now timeout withdrawn events" >> edgepattern.log
    break
  end
  alter vstall dc = 0
  echo "$&now done withdrawn" >> edgepattern.log

  break
end

* the end line follows the last case or a timeout, so that the judge reads
* every case that ran and names the one that timed out
let now = time[length(time) - 1]
echo "$&now end " >> edgepattern.log

* waveforms for the judge, in three files
write edgepattern_lines.raw v(ack_far0) v(ack_far1) v(ack_far2) v(ack_far3) v(ack_far4) v(ack_far5) v(ack_far6) v(ack_far7) v(ack_far8) v(ack_far9) v(ack_far10) v(ack_far11) v(ack_far12) v(ack_far13) v(ack_far14) v(ack_far15) v(rst_far0) v(rst_far1) v(rst_far2) v(rst_far3) v(rst_far4) v(rst_far5) v(rst_far6) v(rst_far7) v(rst_far8) v(rst_far9) v(rst_far10) v(rst_far11) v(rst_far12) v(rst_far13) v(rst_far14) v(rst_far15) v(ev0) v(ev1) v(ev2) v(ev3) v(ev4) v(ev5) v(ev6) v(ev7) v(ev8) v(ev9) v(ev10) v(ev11) v(ev12) v(ev13) v(ev14) v(ev15)
write edgepattern_arbiters.raw v(xdut.g0) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4) v(xdut.g5) v(xdut.g6) v(xdut.g7) v(xdut.g8) v(xdut.g9) v(xdut.g10) v(xdut.g11) v(xdut.g12) v(xdut.g13) v(xdut.g14) v(xdut.g15) v(xdut.xtree.gr1_0) v(xdut.xtree.gr1_1) v(xdut.xtree.gr1_2) v(xdut.xtree.gr1_3) v(xdut.xtree.gr1_4) v(xdut.xtree.gr1_5) v(xdut.xtree.gr1_6) v(xdut.xtree.gr1_7) v(xdut.xtree.gr2_0) v(xdut.xtree.gr2_1) v(xdut.xtree.gr2_2) v(xdut.xtree.gr2_3) v(xdut.xtree.gr3_0) v(xdut.xtree.gr3_1) v(xdut.rel_go) v(xdut.xctl.mgo) v(xdut.xtree.xa1_0.l0) v(xdut.xtree.xa1_0.l1) v(xdut.xtree.xa1_1.l0) v(xdut.xtree.xa1_1.l1) v(xdut.xtree.xa1_2.l0) v(xdut.xtree.xa1_2.l1) v(xdut.xtree.xa1_3.l0) v(xdut.xtree.xa1_3.l1) v(xdut.xtree.xa1_4.l0) v(xdut.xtree.xa1_4.l1) v(xdut.xtree.xa1_5.l0) v(xdut.xtree.xa1_5.l1) v(xdut.xtree.xa1_6.l0) v(xdut.xtree.xa1_6.l1) v(xdut.xtree.xa1_7.l0) v(xdut.xtree.xa1_7.l1) v(xdut.xtree.xa2_0.l0) v(xdut.xtree.xa2_0.l1) v(xdut.xtree.xa2_1.l0) v(xdut.xtree.xa2_1.l1) v(xdut.xtree.xa2_2.l0) v(xdut.xtree.xa2_2.l1) v(xdut.xtree.xa2_3.l0) v(xdut.xtree.xa2_3.l1) v(xdut.xtree.xa3_0.l0) v(xdut.xtree.xa3_0.l1) v(xdut.xtree.xa3_1.l0) v(xdut.xtree.xa3_1.l1) v(xdut.xtree.xa4_0.l0) v(xdut.xtree.xa4_0.l1) v(xdut.xctl.xmutex.l0) v(xdut.xctl.xmutex.l1)
write edgepattern_bus.raw v(req) v(bus_ack) v(rst_n) v(addr0) v(addr1) v(addr2) v(addr3)

* the hand-over of the first point, from the second fall of line 6's
* acknowledge to the first rise of line 7's, measured here to compare with
* the judge's own crossings; a run that timed out before it keeps the zeros
* and is judged by its timeout
let t_drop = 0
let t_take = 0
meas tran t_drop when v(ack_far6) = 0.81 fall=2
meas tran t_take when v(ack_far7) = 0.81 rise=1
let handover_ns = (t_take - t_drop) * 1e9
echo "handover_ns = $&handover_ns"

* the address set-up of the first read (line 6, so bit 1 rises), measured
* here to compare with the judge's own: from addr1 within 10% of the supply
* to the next rise of req past half of it
let t_settle = 0
let t_req = 0
meas tran t_settle when v(addr1) = 1.458 rise=1
meas tran t_req when v(req) = 0.81 rise=1 td=$&t_settle
let setup_first_ns = (t_req - t_settle) * 1e9
echo "setup_first_ns = $&setup_first_ns"
.endc

.end
