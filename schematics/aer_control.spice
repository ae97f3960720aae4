* ----------------------------------------------------------------------------
* aer_control.spice : edge release mutex, chip request and latch enable
* ----------------------------------------------------------------------------
* Template, filled from sizes/aer_control.toml into build/schematics/.

.subckt aer_control vdd vss bus_ack rst_n row_req col_go col_want_in col_go_out
+ col_tree_in req_any_n rel_any_n req en rclr_n hold_n rel_go

* inverted inputs
XMH1 hold_n row_req vss vss sky130_fd_pr__nfet_01v8 W={n.w} L={n.l} m={n.fingers}
XMH2 hold_n row_req vdd vdd sky130_fd_pr__pfet_01v8 W={p.w} L={p.l} m={p.fingers}
XMO1 go_n   col_go  vss vss sky130_fd_pr__nfet_01v8 W={n.w} L={n.l} m={n.fingers}
XMO2 go_n   col_go  vdd vdd sky130_fd_pr__pfet_01v8 W={p.w} L={p.l} m={p.fingers}
XMT1 rstb   rst_n   vss vss sky130_fd_pr__nfet_01v8 W={n.w} L={n.l} m={n.fingers}
XMT2 rstb   rst_n   vdd vdd sky130_fd_pr__pfet_01v8 W={p.w} L={p.l} m={p.fingers}

* release request, a latched line that may be released while bus_ack is low
XMW1 rel_req rel_any_n vss vss sky130_fd_pr__nfet_01v8 W={n.w} L={n.l} m={n.fingers}
XMW2 rel_req bus_ack   vss vss sky130_fd_pr__nfet_01v8 W={n.w} L={n.l} m={n.fingers}
XMW3 w1      rel_any_n vdd vdd sky130_fd_pr__pfet_01v8 W={p2.w} L={p2.l} m={p2.fingers}
XMW4 rel_req bus_ack   w1  vdd sky130_fd_pr__pfet_01v8 W={p2.w} L={p2.l} m={p2.fingers}

* mutex between the release and a column grant, one arbiter used alone with
* its parent grant tied to its own request
Xmutex vdd vss rel_req col_want_in rel_go mgo mrp mrp aer_arbiter2

* chip request, dropped as soon as the release is granted
XMQ1 req_i  req_any_n vss vss sky130_fd_pr__nfet_01v8 W={n.w} L={n.l} m={n.fingers}
XMQ2 req_i  rel_go    vss vss sky130_fd_pr__nfet_01v8 W={n.w} L={n.l} m={n.fingers}
XMQ3 q1     req_any_n vdd vdd sky130_fd_pr__pfet_01v8 W={p2.w} L={p2.l} m={p2.fingers}
XMQ4 req_i  rel_go    q1  vdd sky130_fd_pr__pfet_01v8 W={p2.w} L={p2.l} m={p2.fingers}
XMQ5 req_b  req_i     vss vss sky130_fd_pr__nfet_01v8 W={n.w} L={n.l} m={n.fingers}
XMQ6 req_b  req_i     vdd vdd sky130_fd_pr__pfet_01v8 W={p.w} L={p.l} m={p.fingers}
XMQ7 req    req_b     vss vss sky130_fd_pr__nfet_01v8 W={nd.w} L={nd.l} m={nd.fingers}
XMQ8 req    req_b     vdd vdd sky130_fd_pr__pfet_01v8 W={pd.w} L={pd.l} m={pd.fingers}

* column go, the mutex went to the column while this edge requests
XMM1 mgo_n  mgo     vss vss sky130_fd_pr__nfet_01v8 W={n.w} L={n.l} m={n.fingers}
XMM2 mgo_n  mgo     vdd vdd sky130_fd_pr__pfet_01v8 W={p.w} L={p.l} m={p.fingers}
XMM3 col_go_out mgo_n vss vss sky130_fd_pr__nfet_01v8 W={n.w} L={n.l} m={n.fingers}
XMM4 col_go_out req_b vss vss sky130_fd_pr__nfet_01v8 W={n.w} L={n.l} m={n.fingers}
XMM5 m1     mgo_n   vdd vdd sky130_fd_pr__pfet_01v8 W={p2.w} L={p2.l} m={p2.fingers}
XMM6 col_go_out req_b m1  vdd sky130_fd_pr__pfet_01v8 W={p2.w} L={p2.l} m={p2.fingers}

* latch clear, once the release is granted and the chip request has fallen,
* and at power-up
XMR1 rel_go_n rel_go vss vss sky130_fd_pr__nfet_01v8 W={n.w} L={n.l} m={n.fingers}
XMR2 rel_go_n rel_go vdd vdd sky130_fd_pr__pfet_01v8 W={p.w} L={p.l} m={p.fingers}
XMR3 clr    rel_go_n vss vss sky130_fd_pr__nfet_01v8 W={n.w} L={n.l} m={n.fingers}
XMR4 clr    req      vss vss sky130_fd_pr__nfet_01v8 W={n.w} L={n.l} m={n.fingers}
XMR5 r1     rel_go_n vdd vdd sky130_fd_pr__pfet_01v8 W={p2.w} L={p2.l} m={p2.fingers}
XMR6 clr    req      r1  vdd sky130_fd_pr__pfet_01v8 W={p2.w} L={p2.l} m={p2.fingers}
XMR7 rclr_i clr      vss vss sky130_fd_pr__nfet_01v8 W={n.w} L={n.l} m={n.fingers}
XMR8 rclr_i rstb     vss vss sky130_fd_pr__nfet_01v8 W={n.w} L={n.l} m={n.fingers}
XMR9 r2     clr      vdd vdd sky130_fd_pr__pfet_01v8 W={p2.w} L={p2.l} m={p2.fingers}
XMRA rclr_i rstb     r2  vdd sky130_fd_pr__pfet_01v8 W={p2.w} L={p2.l} m={p2.fingers}
XMRB rclr_b rclr_i   vss vss sky130_fd_pr__nfet_01v8 W={n.w} L={n.l} m={n.fingers}
XMRC rclr_b rclr_i   vdd vdd sky130_fd_pr__pfet_01v8 W={p.w} L={p.l} m={p.fingers}
XMRD rclr_n rclr_b   vss vss sky130_fd_pr__nfet_01v8 W={nd.w} L={nd.l} m={nd.fingers}
XMRE rclr_n rclr_b   vdd vdd sky130_fd_pr__pfet_01v8 W={pd.w} L={pd.l} m={pd.fingers}

* latch enable, en = not bus_ack and col_go and not col_tree_in and not
* rel_go and rst_n
XME1 x      bus_ack     vss vss sky130_fd_pr__nfet_01v8 W={n.w} L={n.l} m={n.fingers}
XME2 x      go_n        vss vss sky130_fd_pr__nfet_01v8 W={n.w} L={n.l} m={n.fingers}
XME3 x      col_tree_in vss vss sky130_fd_pr__nfet_01v8 W={n.w} L={n.l} m={n.fingers}
XME4 x      rel_go      vss vss sky130_fd_pr__nfet_01v8 W={n.w} L={n.l} m={n.fingers}
XME5 e1     bus_ack     vdd vdd sky130_fd_pr__pfet_01v8 W={p4.w} L={p4.l} m={p4.fingers}
XME6 e2     go_n        e1  vdd sky130_fd_pr__pfet_01v8 W={p4.w} L={p4.l} m={p4.fingers}
XME7 e3     col_tree_in e2  vdd sky130_fd_pr__pfet_01v8 W={p4.w} L={p4.l} m={p4.fingers}
XME8 x      rel_go      e3  vdd sky130_fd_pr__pfet_01v8 W={p4.w} L={p4.l} m={p4.fingers}
XME9 en_n   x       e4  vss sky130_fd_pr__nfet_01v8 W={n2.w} L={n2.l} m={n2.fingers}
XMEA e4     rst_n   vss vss sky130_fd_pr__nfet_01v8 W={n2.w} L={n2.l} m={n2.fingers}
XMEB en_n   x       vdd vdd sky130_fd_pr__pfet_01v8 W={p.w} L={p.l} m={p.fingers}
XMEC en_n   rst_n   vdd vdd sky130_fd_pr__pfet_01v8 W={p.w} L={p.l} m={p.fingers}
XMED en     en_n    vss vss sky130_fd_pr__nfet_01v8 W={nd.w} L={nd.l} m={nd.fingers}
XMEE en     en_n    vdd vdd sky130_fd_pr__pfet_01v8 W={pd.w} L={pd.l} m={pd.fingers}

.ends aer_control
