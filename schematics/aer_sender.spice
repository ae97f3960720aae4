* ----------------------------------------------------------------------------
* aer_sender.spice : line sender with grant latch and line reset
* ----------------------------------------------------------------------------
* Template, filled from sizes/aer_sender.toml into build/schematics/.

.subckt aer_sender vdd vss vpu req_n ack rst g leaf sel_n q_n d_n bus_ack en rclr_n
+ hold_n rel_go

* line pull-up, the pixels pull the line low
XMPU req_n vpu   vdd  vdd sky130_fd_pr__pfet_01v8 W={mpu.w} L={mpu.l} m={mpu.fingers}

* input buffer
XMB1 lreq   req_n vss vss sky130_fd_pr__nfet_01v8 W={nb.w} L={nb.l} m={nb.fingers}
XMB2 lreq   req_n vdd vdd sky130_fd_pr__pfet_01v8 W={pb.w} L={pb.l} m={pb.fingers}
XMB3 lreq_n lreq  vss vss sky130_fd_pr__nfet_01v8 W={n.w} L={n.l} m={n.fingers}
XMB4 lreq_n lreq  vdd vdd sky130_fd_pr__pfet_01v8 W={p.w} L={p.l} m={p.fingers}

* tree grant, inverted
XMG1 g_n    g     vss vss sky130_fd_pr__nfet_01v8 W={n.w} L={n.l} m={n.fingers}
XMG2 g_n    g     vdd vdd sky130_fd_pr__pfet_01v8 W={p.w} L={p.l} m={p.fingers}

* leaf request, leaf = (lreq or lat or ack) and (leaf or not g); it stays up
* until the line acknowledge has fallen, and once down it waits for the
* grant to fall
XML1 leaf_n lreq  y1  vss sky130_fd_pr__nfet_01v8 W={n2.w} L={n2.l} m={n2.fingers}
XML2 leaf_n lat   y1  vss sky130_fd_pr__nfet_01v8 W={n2.w} L={n2.l} m={n2.fingers}
XML3 leaf_n ack   y1  vss sky130_fd_pr__nfet_01v8 W={n2.w} L={n2.l} m={n2.fingers}
XML4 y1     leaf  vss vss sky130_fd_pr__nfet_01v8 W={n2.w} L={n2.l} m={n2.fingers}
XML5 y1     g_n   vss vss sky130_fd_pr__nfet_01v8 W={n2.w} L={n2.l} m={n2.fingers}
XML6 leaf_n lreq  y2  vdd sky130_fd_pr__pfet_01v8 W={p3.w} L={p3.l} m={p3.fingers}
XML7 y2     lat   y3  vdd sky130_fd_pr__pfet_01v8 W={p3.w} L={p3.l} m={p3.fingers}
XML8 y3     ack   vdd vdd sky130_fd_pr__pfet_01v8 W={p3.w} L={p3.l} m={p3.fingers}
XML9 leaf_n leaf  y4  vdd sky130_fd_pr__pfet_01v8 W={p2.w} L={p2.l} m={p2.fingers}
XMLA y4     g_n   vdd vdd sky130_fd_pr__pfet_01v8 W={p2.w} L={p2.l} m={p2.fingers}
XMLB leaf   leaf_n vss vss sky130_fd_pr__nfet_01v8 W={nu.w} L={nu.l} m={nu.fingers}
XMLC leaf   leaf_n vdd vdd sky130_fd_pr__pfet_01v8 W={pu.w} L={pu.l} m={pu.fingers}

* grant latch, set by a grant to a requesting line while en is high
XMS1 set_n  g     s1  vss sky130_fd_pr__nfet_01v8 W={n3.w} L={n3.l} m={n3.fingers}
XMS2 s1     lreq  s2  vss sky130_fd_pr__nfet_01v8 W={n3.w} L={n3.l} m={n3.fingers}
XMS3 s2     en    vss vss sky130_fd_pr__nfet_01v8 W={n3.w} L={n3.l} m={n3.fingers}
XMS4 set_n  g     vdd vdd sky130_fd_pr__pfet_01v8 W={p.w} L={p.l} m={p.fingers}
XMS5 set_n  lreq  vdd vdd sky130_fd_pr__pfet_01v8 W={p.w} L={p.l} m={p.fingers}
XMS6 set_n  en    vdd vdd sky130_fd_pr__pfet_01v8 W={p.w} L={p.l} m={p.fingers}
XMQ1 lat    set_n q1  vss sky130_fd_pr__nfet_01v8 W={n2.w} L={n2.l} m={n2.fingers}
XMQ2 q1     lat_n vss vss sky130_fd_pr__nfet_01v8 W={n2.w} L={n2.l} m={n2.fingers}
XMQ3 lat    set_n vdd vdd sky130_fd_pr__pfet_01v8 W={pq.w} L={pq.l} m={pq.fingers}
XMQ4 lat    lat_n vdd vdd sky130_fd_pr__pfet_01v8 W={p.w} L={p.l} m={p.fingers}
XMQ5 lat_n  lat   q2  vss sky130_fd_pr__nfet_01v8 W={n2.w} L={n2.l} m={n2.fingers}
XMQ6 q2     rclr_n vss vss sky130_fd_pr__nfet_01v8 W={n2.w} L={n2.l} m={n2.fingers}
XMQ7 lat_n  lat   vdd vdd sky130_fd_pr__pfet_01v8 W={p.w} L={p.l} m={p.fingers}
XMQ8 lat_n  rclr_n vdd vdd sky130_fd_pr__pfet_01v8 W={p.w} L={p.l} m={p.fingers}

* line acknowledge
XMA1 ack_n  lat   vss vss sky130_fd_pr__nfet_01v8 W={na.w} L={na.l} m={na.fingers}
XMA2 ack_n  lat   vdd vdd sky130_fd_pr__pfet_01v8 W={pa.w} L={pa.l} m={pa.fingers}
XMA3 ack    ack_n vss vss sky130_fd_pr__nfet_01v8 W={nd.w} L={nd.l} m={nd.fingers}
XMA4 ack    ack_n vdd vdd sky130_fd_pr__pfet_01v8 W={pd.w} L={pd.l} m={pd.fingers}

* encoder select, apart from the acknowledge, so that the wire to the
* encoder's gates does not slow the line
XME1 sel_n  lat   vss vss sky130_fd_pr__nfet_01v8 W={na.w} L={na.l} m={na.fingers}
XME2 sel_n  lat   vdd vdd sky130_fd_pr__pfet_01v8 W={pa.w} L={pa.l} m={pa.fingers}

* line reset, the C-element of the latch and a bus_ack that rose after it
XMC1 c_n    lat     c1  vss sky130_fd_pr__nfet_01v8 W={n2.w} L={n2.l} m={n2.fingers}
XMC2 c1     bus_ack vss vss sky130_fd_pr__nfet_01v8 W={n2.w} L={n2.l} m={n2.fingers}
XMC3 c_n    c       c2  vss sky130_fd_pr__nfet_01v8 W={n2.w} L={n2.l} m={n2.fingers}
XMC4 c2     lat     vss vss sky130_fd_pr__nfet_01v8 W={n2.w} L={n2.l} m={n2.fingers}
XMC5 c2     bus_ack vss vss sky130_fd_pr__nfet_01v8 W={n2.w} L={n2.l} m={n2.fingers}
XMC6 c_n    lat     c3  vdd sky130_fd_pr__pfet_01v8 W={p2.w} L={p2.l} m={p2.fingers}
XMC7 c3     bus_ack vdd vdd sky130_fd_pr__pfet_01v8 W={p2.w} L={p2.l} m={p2.fingers}
XMC8 c_n    c       c4  vdd sky130_fd_pr__pfet_01v8 W={p2.w} L={p2.l} m={p2.fingers}
XMC9 c4     lat     vdd vdd sky130_fd_pr__pfet_01v8 W={p2.w} L={p2.l} m={p2.fingers}
XMCA c4     bus_ack vdd vdd sky130_fd_pr__pfet_01v8 W={p2.w} L={p2.l} m={p2.fingers}
XMCB c      c_n   vss vss sky130_fd_pr__nfet_01v8 W={n.w} L={n.l} m={n.fingers}
XMCC c      c_n   vdd vdd sky130_fd_pr__pfet_01v8 W={p.w} L={p.l} m={p.fingers}
XMR1 rst    c_n   vss vss sky130_fd_pr__nfet_01v8 W={nr.w} L={nr.l} m={nr.fingers}
XMR2 rst    c_n   vdd vdd sky130_fd_pr__pfet_01v8 W={pr.w} L={pr.l} m={pr.fingers}

* chip request of this line, q = lat and (lreq or not c)
XMK1 q_n    lat   k1  vss sky130_fd_pr__nfet_01v8 W={n2.w} L={n2.l} m={n2.fingers}
XMK2 k1     lreq  vss vss sky130_fd_pr__nfet_01v8 W={n2.w} L={n2.l} m={n2.fingers}
XMK3 k1     c_n   vss vss sky130_fd_pr__nfet_01v8 W={n2.w} L={n2.l} m={n2.fingers}
XMK4 q_n    lat   vdd vdd sky130_fd_pr__pfet_01v8 W={p.w} L={p.l} m={p.fingers}
XMK5 q_n    lreq  k2  vdd sky130_fd_pr__pfet_01v8 W={p2.w} L={p2.l} m={p2.fingers}
XMK6 k2     c_n   vdd vdd sky130_fd_pr__pfet_01v8 W={p2.w} L={p2.l} m={p2.fingers}

* release wanted, d = lat and (rel_go or (not lreq and (c or not hold)));
* rel_go keeps it until the latch has cleared
XMD1 d_n    lat    d1  vss sky130_fd_pr__nfet_01v8 W={n2.w} L={n2.l} m={n2.fingers}
XMD2 d1     rel_go vss vss sky130_fd_pr__nfet_01v8 W={n2.w} L={n2.l} m={n2.fingers}
XMD3 d1     lreq_n d2  vss sky130_fd_pr__nfet_01v8 W={n3.w} L={n3.l} m={n3.fingers}
XMD4 d2     c      vss vss sky130_fd_pr__nfet_01v8 W={n3.w} L={n3.l} m={n3.fingers}
XMD5 d2     hold_n vss vss sky130_fd_pr__nfet_01v8 W={n3.w} L={n3.l} m={n3.fingers}
XMD6 d_n    lat    vdd vdd sky130_fd_pr__pfet_01v8 W={p.w} L={p.l} m={p.fingers}
XMD7 d_n    rel_go d3  vdd sky130_fd_pr__pfet_01v8 W={p3.w} L={p3.l} m={p3.fingers}
XMD8 d3     lreq_n vdd vdd sky130_fd_pr__pfet_01v8 W={p3.w} L={p3.l} m={p3.fingers}
XMD9 d3     c      d4  vdd sky130_fd_pr__pfet_01v8 W={p3.w} L={p3.l} m={p3.fingers}
XMDA d4     hold_n vdd vdd sky130_fd_pr__pfet_01v8 W={p3.w} L={p3.l} m={p3.fingers}

.ends aer_sender
