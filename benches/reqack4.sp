* reqack4.sp : request to acknowledge of the 4-input edge, for make rc
* ----------------------------------------------------------------------------
* aer_edge4 in the row role, outside CI: make rc runs it at ss_cold on the
* edge extracted with capacitance only and with resistance, and doc/aer.rst
* compares the two. Line 0 is two arbiters deep, and each of its lines
* carries the 16-pixel row of benches/row_line.inc, more than the 4 pixels
* of a tile row, so that the stages compare with those of reqack. Each stage
* is timed between crossings of half the supply.

.param vpu = 0.2
.option klu
.include $ROOT/benches/row_line.inc

* supplies
Vdd  vdd  0 {vdd}
Vpu  vpu  0 {vpu}
Vrst rst_n 0 pwl(0 0 2n 0 2.1n {vdd})
Vack bus_ack 0 0

* edge alone in the row role
Xdut vdd 0 vpu rst_n bus_ack req addr0 addr1
+ req_n0 req_n1 req_n2 req_n3 ack0 ack1 ack2 ack3 rst0 rst1 rst2 rst3
+ vdd col_want col_want col_tree 0 col_go_out 0 aer_edge4

* loaded lines, the measured input's far ends named
Xreq0 req_n0 req_far0 row_req_line
Xack0 ack0   ack_far0 row_ack_line
Xrst0 rst0   rst_far0 row_rst_line
Xreq1 req_n1 rq1 row_req_line
Xreq2 req_n2 rq2 row_req_line
Xreq3 req_n3 rq3 row_req_line
Xack1 ack1   ak1 row_ack_line
Xack2 ack2   ak2 row_ack_line
Xack3 ack3   ak3 row_ack_line
Xrst1 rst1   rt1 row_rst_line
Xrst2 rst2   rt2 row_rst_line
Xrst3 rst3   rt3 row_rst_line

* requester at the far end, the pixel's row pull-down
Vev  ev 0 pwl(0 0 5n 0 5.05n {vdd})
XMrq req_far0 ev 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15

.control
stop when v(ack_far0) > 1.458
tran 0.02n 100n

meas tran t_line  when v(req_far0) = 0.81 fall=1
meas tran t_buf   when v(xdut.xs0.lreq) = 0.81 rise=1
meas tran t_leaf  when v(xdut.leaf0) = 0.81 rise=1
meas tran t_root  when v(xdut.root) = 0.81 rise=1
meas tran t_gpn   when v(xdut.xtree.xa2_0.gp_n) = 0.81 fall=1
meas tran t_grant when v(xdut.g0) = 0.81 rise=1
meas tran t_ack   when v(ack_far0) = 0.81 rise=1

let delay_ns        = (t_ack - t_line) * 1e9
let stage_line_ns   = (t_buf - t_line) * 1e9
let stage_sender_ns = (t_leaf - t_buf) * 1e9
let stage_up_ns     = (t_root - t_leaf) * 1e9
let stage_root_ns   = (t_gpn - t_root) * 1e9
let stage_down_ns   = (t_grant - t_gpn) * 1e9
let stage_ack_ns    = (t_ack - t_grant) * 1e9
echo "delay_ns = $&delay_ns"
echo "stage_line_ns = $&stage_line_ns"
echo "stage_sender_ns = $&stage_sender_ns"
echo "stage_up_ns = $&stage_up_ns"
echo "stage_root_ns = $&stage_root_ns"
echo "stage_down_ns = $&stage_down_ns"
echo "stage_ack_ns = $&stage_ack_ns"
.endc

.end
