* reqack.sp : request to acknowledge of the 16-row edge
* ----------------------------------------------------------------------------
* The edge as extracted with capacitance only; the loads are those of
* benches/reqack_bench.inc.
* Each stage is timed between crossings of half the supply.

.option klu
.include $ROOT/benches/row_line.inc
.include $ROOT/benches/reqack_bench.inc

* edge alone in the row role
Xdut vdd 0 vpu rst_n bus_ack req addr0 addr1 addr2 addr3
+ req_n0 req_n1 req_n2 req_n3 req_n4 req_n5 req_n6 req_n7
+ req_n8 req_n9 req_n10 req_n11 req_n12 req_n13 req_n14 req_n15
+ ack0 ack1 ack2 ack3 ack4 ack5 ack6 ack7 ack8 ack9 ack10 ack11 ack12 ack13 ack14 ack15
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15
+ vdd col_want col_want col_tree 0 col_go_out 0 aer_edge16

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
