* ----------------------------------------------------------------------------
* aer_arbiter2.spice : greedy two-input arbiter with gated request
* ----------------------------------------------------------------------------
* Template, filled from sizes/aer_arbiter2.toml into build/schematics/.

.subckt aer_arbiter2 vdd vss r0 r1 g0 g1 rp gp

* parent grant, inverted
XMGN gp_n gp   vss  vss sky130_fd_pr__nfet_01v8 W={ng.w} L={ng.l} m={ng.fingers}
XMGP gp_n gp   vdd  vdd sky130_fd_pr__pfet_01v8 W={pg.w} L={pg.l} m={pg.fingers}

* request to the parent, rp = (r0 or r1) and (rp or not gp), so once it has
* fallen it waits for the parent grant to fall
XMU1 rp_n r0   u1   vss sky130_fd_pr__nfet_01v8 W={n2.w} L={n2.l} m={n2.fingers}
XMU2 rp_n r1   u1   vss sky130_fd_pr__nfet_01v8 W={n2.w} L={n2.l} m={n2.fingers}
XMU3 u1   rp   vss  vss sky130_fd_pr__nfet_01v8 W={n2.w} L={n2.l} m={n2.fingers}
XMU4 u1   gp_n vss  vss sky130_fd_pr__nfet_01v8 W={n2.w} L={n2.l} m={n2.fingers}
XMU5 rp_n r0   u2   vdd sky130_fd_pr__pfet_01v8 W={p2.w} L={p2.l} m={p2.fingers}
XMU6 u2   r1   vdd  vdd sky130_fd_pr__pfet_01v8 W={p2.w} L={p2.l} m={p2.fingers}
XMU7 rp_n rp   u3   vdd sky130_fd_pr__pfet_01v8 W={p2.w} L={p2.l} m={p2.fingers}
XMU8 u3   gp_n vdd  vdd sky130_fd_pr__pfet_01v8 W={p2.w} L={p2.l} m={p2.fingers}
XMRN rp   rp_n vss  vss sky130_fd_pr__nfet_01v8 W={nu.w} L={nu.l} m={nu.fingers}
XMRP rp   rp_n vdd  vdd sky130_fd_pr__pfet_01v8 W={pu.w} L={pu.l} m={pu.fingers}

* child requests, inverted for the latch
XMI0N r0_n r0  vss  vss sky130_fd_pr__nfet_01v8 W={n.w} L={n.l} m={n.fingers}
XMI0P r0_n r0  vdd  vdd sky130_fd_pr__pfet_01v8 W={p.w} L={p.l} m={p.fingers}
XMI1N r1_n r1  vss  vss sky130_fd_pr__nfet_01v8 W={n.w} L={n.l} m={n.fingers}
XMI1P r1_n r1  vdd  vdd sky130_fd_pr__pfet_01v8 W={p.w} L={p.l} m={p.fingers}

* NOR RS latch, both outputs low at rest
XML0A l0   r0_n vss vss sky130_fd_pr__nfet_01v8 W={nl.w} L={nl.l} m={nl.fingers}
XML0B l0   l1   vss vss sky130_fd_pr__nfet_01v8 W={nl.w} L={nl.l} m={nl.fingers}
XML0C la   r0_n vdd vdd sky130_fd_pr__pfet_01v8 W={pl.w} L={pl.l} m={pl.fingers}
XML0D l0   l1   la  vdd sky130_fd_pr__pfet_01v8 W={pl.w} L={pl.l} m={pl.fingers}
XML1A l1   r1_n vss vss sky130_fd_pr__nfet_01v8 W={nl.w} L={nl.l} m={nl.fingers}
XML1B l1   l0   vss vss sky130_fd_pr__nfet_01v8 W={nl.w} L={nl.l} m={nl.fingers}
XML1C lb   r1_n vdd vdd sky130_fd_pr__pfet_01v8 W={pl.w} L={pl.l} m={pl.fingers}
XML1D l1   l0   lb  vdd sky130_fd_pr__pfet_01v8 W={pl.w} L={pl.l} m={pl.fingers}

* metastability filter, an output falls only once its latch side leads by a
* threshold
XMF0P f0_n l0  vdd  vdd sky130_fd_pr__pfet_01v8 W={pf.w} L={pf.l} m={pf.fingers}
XMF0N f0_n l0  l1   vss sky130_fd_pr__nfet_01v8 W={nf.w} L={nf.l} m={nf.fingers}
XMF1P f1_n l1  vdd  vdd sky130_fd_pr__pfet_01v8 W={pf.w} L={pf.l} m={pf.fingers}
XMF1N f1_n l1  l0   vss sky130_fd_pr__nfet_01v8 W={nf.w} L={nf.l} m={nf.fingers}

* grants, g0 = filtered latch side and parent grant and own request
XMG0A g0   f0_n vss vss sky130_fd_pr__nfet_01v8 W={ngr.w} L={ngr.l} m={ngr.fingers}
XMG0B g0   gp_n vss vss sky130_fd_pr__nfet_01v8 W={ngr.w} L={ngr.l} m={ngr.fingers}
XMG0C g0   rp_n vss vss sky130_fd_pr__nfet_01v8 W={ngr.w} L={ngr.l} m={ngr.fingers}
XMG0D gc   f0_n vdd vdd sky130_fd_pr__pfet_01v8 W={p3.w} L={p3.l} m={p3.fingers}
XMG0E gd   rp_n gc  vdd sky130_fd_pr__pfet_01v8 W={p3.w} L={p3.l} m={p3.fingers}
XMG0F g0   gp_n gd  vdd sky130_fd_pr__pfet_01v8 W={p3.w} L={p3.l} m={p3.fingers}
XMG1A g1   f1_n vss vss sky130_fd_pr__nfet_01v8 W={ngr.w} L={ngr.l} m={ngr.fingers}
XMG1B g1   gp_n vss vss sky130_fd_pr__nfet_01v8 W={ngr.w} L={ngr.l} m={ngr.fingers}
XMG1C g1   rp_n vss vss sky130_fd_pr__nfet_01v8 W={ngr.w} L={ngr.l} m={ngr.fingers}
XMG1D ge   f1_n vdd vdd sky130_fd_pr__pfet_01v8 W={p3.w} L={p3.l} m={p3.fingers}
XMG1E gf   rp_n ge  vdd sky130_fd_pr__pfet_01v8 W={p3.w} L={p3.l} m={p3.fingers}
XMG1F g1   gp_n gf  vdd sky130_fd_pr__pfet_01v8 W={p3.w} L={p3.l} m={p3.fingers}

.ends aer_arbiter2
