* ----------------------------------------------------------------------------
* octopus_comparator.spice : two-stage NMOS-input comparator
* ----------------------------------------------------------------------------
* Template, filled from sizes/comparator.toml into build/schematics/.

.subckt octopus_comparator vdd vss vbn vbot pd out

* input pair
XM1 mir  vbot tail vss sky130_fd_pr__nfet_01v8 W={m1.w} L={m1.l} m={m1.fingers}
XM2 out1 pd   tail vss sky130_fd_pr__nfet_01v8 W={m2.w} L={m2.l} m={m2.fingers}

* mirror load
XM3 mir  mir  vdd  vdd sky130_fd_pr__pfet_01v8 W={m3.w} L={m3.l} m={m3.fingers}
XM4 out1 mir  vdd  vdd sky130_fd_pr__pfet_01v8 W={m4.w} L={m4.l} m={m4.fingers}

* tail
XM5 tail vbn  vss  vss sky130_fd_pr__nfet_01v8 W={m5.w} L={m5.l} m={m5.fingers}

* second stage
XM6 out  out1 vdd  vdd sky130_fd_pr__pfet_01v8 W={m6.w} L={m6.l} m={m6.fingers}
XM7 out  vbn  vss  vss sky130_fd_pr__nfet_01v8 W={m7.w} L={m7.l} m={m7.fingers}

.ends octopus_comparator
