* row_ports.spice : hand-written test input for the row line tests
.subckt octopus_pixel vdd vss vbn vbot win grst pd req_row_n ack_row req_col_n rst_row rst_col

* request pull-down
X0 req_row_n stored vss vss sky130_fd_pr__nfet_01v8 ad=0.53 pd=3.06 as=0.315 ps=1.63 w=1 l=0.15

* column request gate
X1 col ack_row req_col_n vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=1.56 as=0.63 ps=3.26 w=1 l=0.15

* event clear gate
X2 event rst_row clr vss sky130_fd_pr__nfet_01v8 ad=0.1113 pd=0.95 as=0.16485 ps=1.205 w=0.42 l=0.15

* Internal nets are tied to vss because the logic that drives them is left
* out. The gate of X0 would float, and X1 and X2 would see no defined level
* on their drain and source.
R0 stored vss 10k
R1 col    vss 10k
R2 event  vss 10k
R3 clr    vss 10k

* wiring (4.5 fF on req_row_n, 3.5 fF on ack_row, 4 fF on rst_row)
Cw0 req_row_n vss       3e-15
Cw1 req_row_n stored    1e-15
Cw2 ack_row   req_row_n 0.5e-15
Cw3 ack_row   grst      1e-15
Cw4 ack_row   vss       2e-15
Cw5 rst_row   vss       3e-15
Cw6 event     rst_row   0.5e-15
Cw7 rst_row   rst_col   0.5e-15
.ends octopus_pixel
