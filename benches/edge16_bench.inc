* edge16_bench.inc : the 16-row edge with its loaded lines, requesters and receiver
* ----------------------------------------------------------------------------
* Shared by the two parts of the edge pattern, edgepattern.sp and
* edgesweep.sp, which include it after row_line.inc. The edge runs alone in
* the row role with row_req tied high, so it holds a read until bus_ack as in
* a tile. The requesters and the receiver are bench elements that answer by
* themselves; each deck's control script plays its cases by writing request
* times into the at sources and request counts into the gen sources.

.param vpu = 0.2

* smooth steps: at half the supply, and at one half for the 0 to 1 nodes; in
* time over about 50 ps (10 to 90%), no faster than the edge's own gates, so
* that the bench's sources do not set the time step. The control scripts
* write every time at least 0.1 ns ahead, where u is still below 0.1%, so
* that no source jumps when it is written.
.func s(x) {0.5 * (1 + tanh(20 * (x - vdd / 2)))}
.func b(x) {0.5 * (1 + tanh(20 * (x - 0.5)))}
.func u(x) {0.5 * (1 + tanh(x / 25e-12))}

* supplies
Vdd  vdd   0 {vdd}
Vpu  vpu   0 {vpu}
Vrst rst_n 0 pwl(0 0 10n 0 10.1n {vdd})

* edge alone in the row role
Xdut vdd 0 vpu rst_n bus_ack req addr0 addr1 addr2 addr3
+ req_n0 req_n1 req_n2 req_n3 req_n4 req_n5 req_n6 req_n7
+ req_n8 req_n9 req_n10 req_n11 req_n12 req_n13 req_n14 req_n15
+ ack0 ack1 ack2 ack3 ack4 ack5 ack6 ack7 ack8 ack9 ack10 ack11 ack12 ack13 ack14 ack15
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15
+ vdd col_want col_want col_tree 0 col_go_out 0 aer_edge16

* every line loaded as a row of 16 pixels
Xreq0  req_n0  req_far0  row_req_line
Xreq1  req_n1  req_far1  row_req_line
Xreq2  req_n2  req_far2  row_req_line
Xreq3  req_n3  req_far3  row_req_line
Xreq4  req_n4  req_far4  row_req_line
Xreq5  req_n5  req_far5  row_req_line
Xreq6  req_n6  req_far6  row_req_line
Xreq7  req_n7  req_far7  row_req_line
Xreq8  req_n8  req_far8  row_req_line
Xreq9  req_n9  req_far9  row_req_line
Xreq10 req_n10 req_far10 row_req_line
Xreq11 req_n11 req_far11 row_req_line
Xreq12 req_n12 req_far12 row_req_line
Xreq13 req_n13 req_far13 row_req_line
Xreq14 req_n14 req_far14 row_req_line
Xreq15 req_n15 req_far15 row_req_line

Xack0  ack0    ack_far0  row_ack_line
Xack1  ack1    ack_far1  row_ack_line
Xack2  ack2    ack_far2  row_ack_line
Xack3  ack3    ack_far3  row_ack_line
Xack4  ack4    ack_far4  row_ack_line
Xack5  ack5    ack_far5  row_ack_line
Xack6  ack6    ack_far6  row_ack_line
Xack7  ack7    ack_far7  row_ack_line
Xack8  ack8    ack_far8  row_ack_line
Xack9  ack9    ack_far9  row_ack_line
Xack10 ack10   ack_far10 row_ack_line
Xack11 ack11   ack_far11 row_ack_line
Xack12 ack12   ack_far12 row_ack_line
Xack13 ack13   ack_far13 row_ack_line
Xack14 ack14   ack_far14 row_ack_line
Xack15 ack15   ack_far15 row_ack_line

Xrst0  rst0    rst_far0  row_rst_line
Xrst1  rst1    rst_far1  row_rst_line
Xrst2  rst2    rst_far2  row_rst_line
Xrst3  rst3    rst_far3  row_rst_line
Xrst4  rst4    rst_far4  row_rst_line
Xrst5  rst5    rst_far5  row_rst_line
Xrst6  rst6    rst_far6  row_rst_line
Xrst7  rst7    rst_far7  row_rst_line
Xrst8  rst8    rst_far8  row_rst_line
Xrst9  rst9    rst_far9  row_rst_line
Xrst10 rst10   rst_far10 row_rst_line
Xrst11 rst11   rst_far11 row_rst_line
Xrst12 rst12   rst_far12 row_rst_line
Xrst13 rst13   rst_far13 row_rst_line
Xrst14 rst14   rst_far14 row_rst_line
Xrst15 rst15   rst_far15 row_rst_line

* requesters at the far ends, each the pixel's row pull-down driven by an
* event that rises at the time the script writes into its at source. The
* line reset clears it in about 0.5 ns, as the pixel's event node, by moving
* clr up to the request count gen, which the script raises with each request
Vat0    at0   0 1
Vgen0   gen0  0 1
Bclr0   0 clr0  I = 1.7e-3 * s(v(rst_far0)) * (v(gen0) - v(clr0))
Cclr0   clr0  0 1p
Rclr0   clr0  0 1g
Bev0    ev0   0 V = {vdd} * u(time - v(at0)) * b(v(gen0) - v(clr0))
XMrq0   req_far0  ev0  0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
Vat1    at1   0 1
Vgen1   gen1  0 1
Bclr1   0 clr1  I = 1.7e-3 * s(v(rst_far1)) * (v(gen1) - v(clr1))
Cclr1   clr1  0 1p
Rclr1   clr1  0 1g
Bev1    ev1   0 V = {vdd} * u(time - v(at1)) * b(v(gen1) - v(clr1))
XMrq1   req_far1  ev1  0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
Vat2    at2   0 1
Vgen2   gen2  0 1
Bclr2   0 clr2  I = 1.7e-3 * s(v(rst_far2)) * (v(gen2) - v(clr2))
Cclr2   clr2  0 1p
Rclr2   clr2  0 1g
Bev2    ev2   0 V = {vdd} * u(time - v(at2)) * b(v(gen2) - v(clr2))
XMrq2   req_far2  ev2  0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
Vat3    at3   0 1
Vgen3   gen3  0 1
Bclr3   0 clr3  I = 1.7e-3 * s(v(rst_far3)) * (v(gen3) - v(clr3))
Cclr3   clr3  0 1p
Rclr3   clr3  0 1g
Vwd3    wd3   0 1
Bev3    ev3   0 V = {vdd} * u(time - v(at3)) * b(v(gen3) - v(clr3)) * (1 - u(time - v(wd3)))
XMrq3   req_far3  ev3  0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
Vat4    at4   0 1
Vgen4   gen4  0 1
Bclr4   0 clr4  I = 1.7e-3 * s(v(rst_far4)) * (v(gen4) - v(clr4))
Cclr4   clr4  0 1p
Rclr4   clr4  0 1g
Bev4    ev4   0 V = {vdd} * u(time - v(at4)) * b(v(gen4) - v(clr4))
XMrq4   req_far4  ev4  0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
Vat5    at5   0 1
Vgen5   gen5  0 1
Bclr5   0 clr5  I = 1.7e-3 * s(v(rst_far5)) * (v(gen5) - v(clr5))
Cclr5   clr5  0 1p
Rclr5   clr5  0 1g
Bev5    ev5   0 V = {vdd} * u(time - v(at5)) * b(v(gen5) - v(clr5))
XMrq5   req_far5  ev5  0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
Vat6    at6   0 1
Vgen6   gen6  0 1
Bclr6   0 clr6  I = 1.7e-3 * s(v(rst_far6)) * (v(gen6) - v(clr6))
Cclr6   clr6  0 1p
Rclr6   clr6  0 1g
Bev6    ev6   0 V = {vdd} * u(time - v(at6)) * b(v(gen6) - v(clr6))
XMrq6   req_far6  ev6  0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
Vat7    at7   0 1
Vgen7   gen7  0 1
Bclr7   0 clr7  I = 1.7e-3 * s(v(rst_far7)) * (v(gen7) - v(clr7))
Cclr7   clr7  0 1p
Rclr7   clr7  0 1g
Bev7    ev7   0 V = {vdd} * u(time - v(at7)) * b(v(gen7) - v(clr7))
XMrq7   req_far7  ev7  0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
Vat8    at8   0 1
Vgen8   gen8  0 1
Bclr8   0 clr8  I = 1.7e-3 * s(v(rst_far8)) * (v(gen8) - v(clr8))
Cclr8   clr8  0 1p
Rclr8   clr8  0 1g
Bev8    ev8   0 V = {vdd} * u(time - v(at8)) * b(v(gen8) - v(clr8))
XMrq8   req_far8  ev8  0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
Vat9    at9   0 1
Vgen9   gen9  0 1
Bclr9   0 clr9  I = 1.7e-3 * s(v(rst_far9)) * (v(gen9) - v(clr9))
Cclr9   clr9  0 1p
Rclr9   clr9  0 1g
Bev9    ev9   0 V = {vdd} * u(time - v(at9)) * b(v(gen9) - v(clr9))
XMrq9   req_far9  ev9  0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
Vat10   at10  0 1
Vgen10  gen10 0 1
Bclr10  0 clr10 I = 1.7e-3 * s(v(rst_far10)) * (v(gen10) - v(clr10))
Cclr10  clr10 0 1p
Rclr10  clr10 0 1g
Bev10   ev10  0 V = {vdd} * u(time - v(at10)) * b(v(gen10) - v(clr10))
XMrq10  req_far10 ev10 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
Vat11   at11  0 1
Vgen11  gen11 0 1
Bclr11  0 clr11 I = 1.7e-3 * s(v(rst_far11)) * (v(gen11) - v(clr11))
Cclr11  clr11 0 1p
Rclr11  clr11 0 1g
Bev11   ev11  0 V = {vdd} * u(time - v(at11)) * b(v(gen11) - v(clr11))
XMrq11  req_far11 ev11 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
Vat12   at12  0 1
Vgen12  gen12 0 1
Bclr12  0 clr12 I = 1.7e-3 * s(v(rst_far12)) * (v(gen12) - v(clr12))
Cclr12  clr12 0 1p
Rclr12  clr12 0 1g
Bev12   ev12  0 V = {vdd} * u(time - v(at12)) * b(v(gen12) - v(clr12))
XMrq12  req_far12 ev12 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
Vat13   at13  0 1
Vgen13  gen13 0 1
Bclr13  0 clr13 I = 1.7e-3 * s(v(rst_far13)) * (v(gen13) - v(clr13))
Cclr13  clr13 0 1p
Rclr13  clr13 0 1g
Bev13   ev13  0 V = {vdd} * u(time - v(at13)) * b(v(gen13) - v(clr13))
XMrq13  req_far13 ev13 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
Vat14   at14  0 1
Vgen14  gen14 0 1
Bclr14  0 clr14 I = 1.7e-3 * s(v(rst_far14)) * (v(gen14) - v(clr14))
Cclr14  clr14 0 1p
Rclr14  clr14 0 1g
Bev14   ev14  0 V = {vdd} * u(time - v(at14)) * b(v(gen14) - v(clr14))
XMrq14  req_far14 ev14 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
Vat15   at15  0 1
Vgen15  gen15 0 1
Bclr15  0 clr15 I = 1.7e-3 * s(v(rst_far15)) * (v(gen15) - v(clr15))
Cclr15  clr15 0 1p
Rclr15  clr15 0 1g
Bev15   ev15  0 V = {vdd} * u(time - v(at15)) * b(v(gen15) - v(clr15))
XMrq15  req_far15 ev15 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15

* receiver, bus_ack follows req about 0.2 ns later through an RC, the address
* set-up; the script can hold it off (stall) or hold it high between two
* times (force)
Breqc  reqc    0 V = {vdd} * s(v(req))
Rsetup reqc    reqs 1k
Csetup reqs    0 0.29p
Vstall stall   0 0
Vfon   fon     0 1
Vfoff  foff    0 1
Bbus   bus_ack 0 V = {vdd} * max(s(v(reqs)) * (1 - v(stall)), u(time - v(fon)) * (1 - u(time - v(foff))))

* idle, nothing requested, acknowledged or reset anywhere
Bidle idle 0 V = {vdd}
+ * (1 - s(v(req))) * (1 - s(v(bus_ack))) * (1 - s(v(ev0))) * (1 - s(v(ev1)))
+ * (1 - s(v(ev2))) * (1 - s(v(ev3))) * (1 - s(v(ev4))) * (1 - s(v(ev5)))
+ * (1 - s(v(ev6))) * (1 - s(v(ev7))) * (1 - s(v(ev8))) * (1 - s(v(ev9)))
+ * (1 - s(v(ev10))) * (1 - s(v(ev11))) * (1 - s(v(ev12))) * (1 - s(v(ev13)))
+ * (1 - s(v(ev14))) * (1 - s(v(ev15))) * (1 - s(v(ack_far0))) * (1 - s(v(ack_far1)))
+ * (1 - s(v(ack_far2))) * (1 - s(v(ack_far3))) * (1 - s(v(ack_far4))) * (1 - s(v(ack_far5)))
+ * (1 - s(v(ack_far6))) * (1 - s(v(ack_far7))) * (1 - s(v(ack_far8))) * (1 - s(v(ack_far9)))
+ * (1 - s(v(ack_far10))) * (1 - s(v(ack_far11))) * (1 - s(v(ack_far12))) * (1 - s(v(ack_far13)))
+ * (1 - s(v(ack_far14))) * (1 - s(v(ack_far15))) * (1 - s(v(rst_far0))) * (1 - s(v(rst_far1)))
+ * (1 - s(v(rst_far2))) * (1 - s(v(rst_far3))) * (1 - s(v(rst_far4))) * (1 - s(v(rst_far5)))
+ * (1 - s(v(rst_far6))) * (1 - s(v(rst_far7))) * (1 - s(v(rst_far8))) * (1 - s(v(rst_far9)))
+ * (1 - s(v(rst_far10))) * (1 - s(v(rst_far11))) * (1 - s(v(rst_far12))) * (1 - s(v(rst_far13)))
+ * (1 - s(v(rst_far14))) * (1 - s(v(rst_far15)))
