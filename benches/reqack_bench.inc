* ----------------------------------------------------------------------------
* reqack_bench.inc : supplies, loaded lines and requester of the reqack benches
* ----------------------------------------------------------------------------
* Included by benches/reqack.sp (aer_edge16) and benches/reqack_rc.sp
* (aer_edge16_rc), which include it after row_line.inc, instantiate the edge
* as xdut and time its stages.
* Line 0 stands for the input farthest from the root: on the schematic every
* input is four arbiters deep. Its request, acknowledge and reset lines carry
* a row of 16 extracted pixels, and the requester is the pixel's pull-down at
* the far end.

.param vpu = 0.2

* supplies
Vdd  vdd  0 {vdd}
Vpu  vpu  0 {vpu}
Vrst rst_n 0 pwl(0 0 2n 0 2.1n {vdd})
Vack bus_ack 0 0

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

