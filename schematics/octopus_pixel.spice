* ----------------------------------------------------------------------------
* octopus_pixel.spice : integrate-and-fire pixel with AER handshake
* ----------------------------------------------------------------------------
* Template, filled from sizes/pixel.toml into build/schematics/.

.subckt octopus_pixel vdd vss vbn vbot win grst pd req_row_n ack_row req_col_n rst_row rst_col

* integration node
XD1 vss pd sky130_fd_pr__diode_pw2nd_05v5 area={d1.area} perim={d1.perim}
XC1 pd vss sky130_fd_pr__cap_mim_m3_1 W={c1.w} L={c1.l}
XMR pd rst_n vdd vdd sky130_fd_pr__pfet_01v8_hvt W={mr.w} L={mr.l} m={mr.fingers}

* comparator
Xcomp vdd vss vbn vbot pd out octopus_comparator

* spike, an inverting Schmitt trigger on the slow comparator output
XMTN1 tn     out    vss vss sky130_fd_pr__nfet_01v8 W={mtn.w} L={mtn.l} m={mtn.fingers}
XMTN2 trig   out    tn  vss sky130_fd_pr__nfet_01v8 W={mtn.w} L={mtn.l} m={mtn.fingers}
XMTN3 tn     trig   vdd vss sky130_fd_pr__nfet_01v8 W={mtf.w} L={mtf.l} m={mtf.fingers}
XMTP1 tp     out    vdd vdd sky130_fd_pr__pfet_01v8 W={mtp.w} L={mtp.l} m={mtp.fingers}
XMTP2 trig   out    tp  vdd sky130_fd_pr__pfet_01v8 W={mtp.w} L={mtp.l} m={mtp.fingers}
XMTP3 tp     trig   vss vdd sky130_fd_pr__pfet_01v8 W={mtq.w} L={mtq.l} m={mtq.fingers}

* two inverters sharpen the trigger's edges
XMSN1 spike_n trig    vss vss sky130_fd_pr__nfet_01v8 W={msn.w} L={msn.l} m={msn.fingers}
XMSP1 spike_n trig    vdd vdd sky130_fd_pr__pfet_01v8 W={msp.w} L={msp.l} m={msp.fingers}
XMSN2 spike   spike_n vss vss sky130_fd_pr__nfet_01v8 W={msn.w} L={msn.l} m={msn.fingers}
XMSP2 spike   spike_n vdd vdd sky130_fd_pr__pfet_01v8 W={msp.w} L={msp.l} m={msp.fingers}

* reset switch drive, NOR(spike, grst)
XMGN1 rst_n spike vss vss sky130_fd_pr__nfet_01v8 W={mgn.w} L={mgn.l} m={mgn.fingers}
XMGN2 rst_n grst  vss vss sky130_fd_pr__nfet_01v8 W={mgn.w} L={mgn.l} m={mgn.fingers}
XMGP1 nor1  grst  vdd vdd sky130_fd_pr__pfet_01v8 W={mgp.w} L={mgp.l} m={mgp.fingers}
XMGP2 rst_n spike nor1 vdd sky130_fd_pr__pfet_01v8 W={mgp.w} L={mgp.l} m={mgp.fingers}

* arm latch, cleared once the event is stored and set again when the spike ends
XMAP  armed   spike   vdd  vdd sky130_fd_pr__pfet_01v8 W={map.w} L={map.l} m={map.fingers}
XMAN1 armed   stored  arm1 vss sky130_fd_pr__nfet_01v8 W={man.w} L={man.l} m={man.fingers}
XMAN2 arm1    spike   vss  vss sky130_fd_pr__nfet_01v8 W={man.w} L={man.l} m={man.fingers}
XMKN1 armed_n armed   vss  vss sky130_fd_pr__nfet_01v8 W={mkn.w} L={mkn.l} m={mkn.fingers}
XMKP1 armed_n armed   vdd  vdd sky130_fd_pr__pfet_01v8 W={mkp.w} L={mkp.l} m={mkp.fingers}
XMKN2 armed   armed_n vss  vss sky130_fd_pr__nfet_01v8 W={mwk.w} L={mwk.l} m={mwk.fingers}
XMKP2 armed   armed_n vdd  vdd sky130_fd_pr__pfet_01v8 W={mwk.w} L={mwk.l} m={mwk.fingers}

* window NAND, sets the event while spike, win and armed are high
XMWN1 set_n win   wn1 vss sky130_fd_pr__nfet_01v8 W={mwn.w} L={mwn.l} m={mwn.fingers}
XMWN2 wn1   spike wn2 vss sky130_fd_pr__nfet_01v8 W={mwn.w} L={mwn.l} m={mwn.fingers}
XMWN3 wn2   armed vss vss sky130_fd_pr__nfet_01v8 W={mwn.w} L={mwn.l} m={mwn.fingers}
XMWP1 set_n win   vdd vdd sky130_fd_pr__pfet_01v8 W={mwp.w} L={mwp.l} m={mwp.fingers}
XMWP2 set_n spike vdd vdd sky130_fd_pr__pfet_01v8 W={mwp.w} L={mwp.l} m={mwp.fingers}
XMWP3 set_n armed vdd vdd sky130_fd_pr__pfet_01v8 W={mwp.w} L={mwp.l} m={mwp.fingers}

* event node, set by set_n, cleared by rst_row and rst_col or by grst
XC2 event vss sky130_fd_pr__cap_mim_m3_1 W={c2.w} L={c2.l}
XMES event set_n vdd vdd sky130_fd_pr__pfet_01v8_hvt W={mes.w} L={mes.l} m={mes.fingers}
XMER event rst_row clr vss sky130_fd_pr__nfet_01v8 W={mec.w} L={mec.l} m={mec.fingers}
XMEC clr   rst_col vss vss sky130_fd_pr__nfet_01v8 W={mec.w} L={mec.l} m={mec.fingers}
XMEG event grst    vss vss sky130_fd_pr__nfet_01v8 W={meg.w} L={meg.l} m={meg.fingers}

* keeper, holds 'no event' only, so a stored event decays by leakage
XMEK event event_n vss vss sky130_fd_pr__nfet_01v8 W={mek.w} L={mek.l} m={mek.fingers}

* event buffer, whose first stage sinks no more than the bias allows except
* during the spike, so an event that ages or is set part way draws at most
* that current through it
XMBN1 event_n event   sink vss sky130_fd_pr__nfet_01v8 W={mbn.w} L={mbn.l} m={mbn.fingers}
XMBF  sink    spike   vss  vss sky130_fd_pr__nfet_01v8 W={mbf.w} L={mbf.l} m={mbf.fingers}
XMBT  sink    vbn     vss  vss sky130_fd_pr__nfet_01v8 W={mbt.w} L={mbt.l} m={mbt.fingers}
XMBP1 event_n event   vdd vdd sky130_fd_pr__pfet_01v8 W={mbp.w} L={mbp.l} m={mbp.fingers}
XMBN2 stored  event_n vss vss sky130_fd_pr__nfet_01v8 W={mbn.w} L={mbn.l} m={mbn.fingers}
XMBP2 stored  event_n vdd vdd sky130_fd_pr__pfet_01v8 W={mbp.w} L={mbp.l} m={mbp.fingers}

* open-drain requests, the column one only while ack_row is high
XMPR req_row_n stored  vss vss sky130_fd_pr__nfet_01v8 W={mpr.w} L={mpr.l} m={mpr.fingers}
XMPA req_col_n ack_row col vss sky130_fd_pr__nfet_01v8 W={mpc.w} L={mpc.l} m={mpc.fingers}
XMPC col       stored  vss vss sky130_fd_pr__nfet_01v8 W={mpc.w} L={mpc.l} m={mpc.fingers}

.ends octopus_pixel
