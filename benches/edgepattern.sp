* edgepattern.sp : 16-row edge, part 1 of its pattern: reset and chains
* ----------------------------------------------------------------------------
* The edge, its loaded lines, requesters and receiver are in edge16_bench.inc.
* This part plays reset_meet and chain_1 to chain_4; edgesweep.sp plays the
* sweep and the withdrawn request from a reset of its own, so that the two
* parts run side by side. The control script plays the cases, each timed from
* what it sees, and logs its own actions; the waveforms of every line, grant,
* latch output and address bit go to three raw files, and
* benches/edgepattern.py judges both.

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
echo "pattern edge16" > edgepattern.log
let limit = 1
* each wait's time-out from where it is set, 1.5 times the longest span of
* that wait at the nine points, rounded up to 10 ns (make edge prints both;
* doc/aer.rst, section 8); a run that stalls ends at the first of them
let wait_reset_meet = 250n
let wait_chain_1 = 190n
let wait_chain_2 = 140n
let wait_chain_3 = 150n
let wait_chain_4 = 100n
let wait_idle = 40n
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

while 1

  * reset_meet: five lines that meet at every level, raised during the
  * power-up reset, which ends at 10 ns
  * Steps are held to 0.4 ns, the cheapest limit that the ladder accepts
  * (doc/aer.rst, section 12). With the 1 ns of the tran alone, a latch of
  * the tree was seen to change state in one 0.32 ns step while its inputs
  * held still (schematic at ff_hot, an older deck).
  stop when time > 2n
  tran 1n 20u 0 0.4n
  delete all
  let now = time[length(time) - 1]
  echo "$&now case reset_meet" >> edgepattern.log
  let limit = now + wait_reset_meet
  let at = time[length(time) - 1] + 0.1n
  let asked0 = asked0 + 1
  alter vat0 dc = $&at
  alter vgen0 dc = $&asked0
  let at = time[length(time) - 1] + 0.1n
  let asked1 = asked1 + 1
  alter vat1 dc = $&at
  alter vgen1 dc = $&asked1
  let at = time[length(time) - 1] + 0.1n
  let asked2 = asked2 + 1
  alter vat2 dc = $&at
  alter vgen2 dc = $&asked2
  let at = time[length(time) - 1] + 0.1n
  let asked4 = asked4 + 1
  alter vat4 dc = $&at
  alter vgen4 dc = $&asked4
  let at = time[length(time) - 1] + 0.1n
  let asked8 = asked8 + 1
  alter vat8 dc = $&at
  alter vgen8 dc = $&asked8
  stop when time > 3n
  resume
  delete all
  stop when v(idle) > 0.81
  stop when time > $&limit
  resume
  delete all
  let now = time[length(time) - 1]
  if now > limit
    echo "$&now timeout reset_meet events" >> edgepattern.log
    break
  end
  let now = time[length(time) - 1]
  echo "$&now done reset_meet" >> edgepattern.log

  * chain_1: x 10, y 11, line 8 waits; x's read lowers bus_ack 20 ns late
  let limit = time[length(time) - 1] + wait_chain_1
  let at = time[length(time) - 1] + 0.1n
  let asked10 = asked10 + 1
  alter vat10 dc = $&at
  alter vgen10 dc = $&asked10
  stop when v(ack_far10) > 0.81
  stop when time > $&limit
  resume
  delete all
  let now = time[length(time) - 1]
  echo "$&now case chain_1" >> edgepattern.log
  let at = time[length(time) - 1] + 0.1n
  let asked8 = asked8 + 1
  alter vat8 dc = $&at
  alter vgen8 dc = $&asked8
  stop when v(req) > 0.81
  stop when time > $&limit
  resume
  delete all
  stop when v(req) < 0.81
  stop when time > $&limit
  resume
  delete all
  let at = time[length(time) - 1] + 0.1n
  alter vfon dc = $&at
  let at = at + 20n
  alter vfoff dc = $&at
  let at = time[length(time) - 1] + 2n
  let asked11 = asked11 + 1
  alter vat11 dc = $&at
  alter vgen11 dc = $&asked11
  stop when v(ack_far11) > 0.81
  stop when time > $&limit
  resume
  delete all
  let at = time[length(time) - 1] + 1n
  let asked10 = asked10 + 1
  alter vat10 dc = $&at
  alter vgen10 dc = $&asked10
  stop when v(ack_far10) > 0.81
  stop when time > $&limit
  resume
  delete all
  stop when v(ack_far8) > 0.81
  stop when time > $&limit
  resume
  delete all
  let now = time[length(time) - 1]
  if now > limit
    echo "$&now timeout chain_1 events" >> edgepattern.log
    break
  end
  let now = time[length(time) - 1]
  echo "$&now done chain_1" >> edgepattern.log

  * chain_2: x 8 is acknowledged, y 11, line 12 waits
  let now = time[length(time) - 1]
  echo "$&now case chain_2" >> edgepattern.log
  let limit = now + wait_chain_2
  let at = time[length(time) - 1] + 0.1n
  let asked12 = asked12 + 1
  alter vat12 dc = $&at
  alter vgen12 dc = $&asked12
  let at = time[length(time) - 1] + 1n
  let asked11 = asked11 + 1
  alter vat11 dc = $&at
  alter vgen11 dc = $&asked11
  stop when v(ack_far11) > 0.81
  stop when time > $&limit
  resume
  delete all
  let at = time[length(time) - 1] + 1n
  let asked8 = asked8 + 1
  alter vat8 dc = $&at
  alter vgen8 dc = $&asked8
  stop when v(ack_far8) > 0.81
  stop when time > $&limit
  resume
  delete all
  stop when v(ack_far12) > 0.81
  stop when time > $&limit
  resume
  delete all
  let now = time[length(time) - 1]
  if now > limit
    echo "$&now timeout chain_2 events" >> edgepattern.log
    break
  end
  let now = time[length(time) - 1]
  echo "$&now done chain_2" >> edgepattern.log

  * chain_3: x 12 is acknowledged, y 9, line 5 waits
  let now = time[length(time) - 1]
  echo "$&now case chain_3" >> edgepattern.log
  let limit = now + wait_chain_3
  let at = time[length(time) - 1] + 0.1n
  let asked5 = asked5 + 1
  alter vat5 dc = $&at
  alter vgen5 dc = $&asked5
  let at = time[length(time) - 1] + 1n
  let asked9 = asked9 + 1
  alter vat9 dc = $&at
  alter vgen9 dc = $&asked9
  stop when v(ack_far9) > 0.81
  stop when time > $&limit
  resume
  delete all
  let at = time[length(time) - 1] + 1n
  let asked12 = asked12 + 1
  alter vat12 dc = $&at
  alter vgen12 dc = $&asked12
  stop when v(ack_far12) > 0.81
  stop when time > $&limit
  resume
  delete all
  stop when v(ack_far5) > 0.81
  stop when time > $&limit
  resume
  delete all
  let now = time[length(time) - 1]
  if now > limit
    echo "$&now timeout chain_3 events" >> edgepattern.log
    break
  end
  let now = time[length(time) - 1]
  echo "$&now done chain_3" >> edgepattern.log

  * chain_4: x 5 is acknowledged, y 13
  let now = time[length(time) - 1]
  echo "$&now case chain_4" >> edgepattern.log
  let limit = now + wait_chain_4
  let at = time[length(time) - 1] + 1n
  let asked13 = asked13 + 1
  alter vat13 dc = $&at
  alter vgen13 dc = $&asked13
  stop when v(ack_far13) > 0.81
  stop when time > $&limit
  resume
  delete all
  let at = time[length(time) - 1] + 1n
  let asked5 = asked5 + 1
  alter vat5 dc = $&at
  alter vgen5 dc = $&asked5
  stop when v(ack_far5) > 0.81
  stop when time > $&limit
  resume
  delete all
  let now = time[length(time) - 1]
  if now > limit
    echo "$&now timeout chain_4 events" >> edgepattern.log
    break
  end
  let now = time[length(time) - 1]
  echo "$&now done chain_4" >> edgepattern.log

  let limit = time[length(time) - 1] + wait_idle
  stop when v(idle) > 0.81
  stop when time > $&limit
  resume
  delete all
  let now = time[length(time) - 1]
  if now > limit
    echo "$&now timeout chain_4 idle" >> edgepattern.log
    break
  end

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

* one hand-over, measured here to compare with the judge's own crossings; a
* run that timed out before it keeps the zeros and is judged by its timeout
let t_drop = 0
let t_take = 0
meas tran t_drop when v(ack_far5) = 0.81 fall=1
meas tran t_take when v(ack_far13) = 0.81 rise=1
let handover_ns = (t_take - t_drop) * 1e9
echo "handover_ns = $&handover_ns"

* the address set-up of the first read whose bit 0 rises, measured here to
* compare with the judge's own: from addr0 within 10% of the supply to the
* next rise of req past half of it. Which of lines 0, 1, 2 and 4 is read
* first in reset_meet is a race (on the RC netlist line 4 came first), so
* req is taken after addr0 and not as its first rise.
let t_settle = 0
let t_req = 0
meas tran t_settle when v(addr0) = 1.458 rise=1
meas tran t_req when v(req) = 0.81 rise=1 td=$&t_settle
let setup_first_ns = (t_req - t_settle) * 1e9
echo "setup_first_ns = $&setup_first_ns"
.endc

.end
