* reqack.sp : request to acknowledge of the 16-row edge
* ----------------------------------------------------------------------------
* Line 0 stands for the input farthest from the root: on the schematic every
* input is four arbiters deep. Its request, acknowledge and reset lines carry
* a row of 16 extracted pixels, and the requester is the pixel's pull-down at
* the far end. Each stage is timed between crossings of half the supply.

.param vpu = 0.2
.option klu
.include $ROOT/benches/row_line.inc

* supplies
Vdd  vdd  0 {vdd}
Vpu  vpu  0 {vpu}
Vrst rst_n 0 pwl(0 0 2n 0 2.1n {vdd})
Vack bus_ack 0 0

* edge alone in the row role
Xdut vdd 0 vpu rst_n bus_ack req addr0 addr1 addr2 addr3
+ req_n0 req_n1 req_n2 req_n3 req_n4 req_n5 req_n6 req_n7
+ req_n8 req_n9 req_n10 req_n11 req_n12 req_n13 req_n14 req_n15
+ ack0 ack1 ack2 ack3 ack4 ack5 ack6 ack7 ack8 ack9 ack10 ack11 ack12 ack13 ack14 ack15
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15
+ vdd col_want col_want col_tree 0 col_go_out 0 aer_edge16

* loaded lines of the measured input, far ends named
Xreq0 req_n0 req_far0 row_req_line
Xack0 ack0   ack_far0 row_ack_line
Xrst0 rst0   rst_far0 row_rst_line

* the other lines idle, each loaded as a row
Xreq1  req_n1  rq1  row_req_line
Xreq2  req_n2  rq2  row_req_line
Xreq3  req_n3  rq3  row_req_line
Xreq4  req_n4  rq4  row_req_line
Xreq5  req_n5  rq5  row_req_line
Xreq6  req_n6  rq6  row_req_line
Xreq7  req_n7  rq7  row_req_line
Xreq8  req_n8  rq8  row_req_line
Xreq9  req_n9  rq9  row_req_line
Xreq10 req_n10 rq10 row_req_line
Xreq11 req_n11 rq11 row_req_line
Xreq12 req_n12 rq12 row_req_line
Xreq13 req_n13 rq13 row_req_line
Xreq14 req_n14 rq14 row_req_line
Xreq15 req_n15 rq15 row_req_line
Xack1  ack1  ak1  row_ack_line
Xack2  ack2  ak2  row_ack_line
Xack3  ack3  ak3  row_ack_line
Xack4  ack4  ak4  row_ack_line
Xack5  ack5  ak5  row_ack_line
Xack6  ack6  ak6  row_ack_line
Xack7  ack7  ak7  row_ack_line
Xack8  ack8  ak8  row_ack_line
Xack9  ack9  ak9  row_ack_line
Xack10 ack10 ak10 row_ack_line
Xack11 ack11 ak11 row_ack_line
Xack12 ack12 ak12 row_ack_line
Xack13 ack13 ak13 row_ack_line
Xack14 ack14 ak14 row_ack_line
Xack15 ack15 ak15 row_ack_line
Xrst1  rst1  rt1  row_rst_line
Xrst2  rst2  rt2  row_rst_line
Xrst3  rst3  rt3  row_rst_line
Xrst4  rst4  rt4  row_rst_line
Xrst5  rst5  rt5  row_rst_line
Xrst6  rst6  rt6  row_rst_line
Xrst7  rst7  rt7  row_rst_line
Xrst8  rst8  rt8  row_rst_line
Xrst9  rst9  rt9  row_rst_line
Xrst10 rst10 rt10 row_rst_line
Xrst11 rst11 rt11 row_rst_line
Xrst12 rst12 rt12 row_rst_line
Xrst13 rst13 rt13 row_rst_line
Xrst14 rst14 rt14 row_rst_line
Xrst15 rst15 rt15 row_rst_line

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
meas tran t_gpn   when v(xdut.xtree.xa4_0.gp_n) = 0.81 fall=1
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
