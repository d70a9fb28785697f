* Test input for checks/balance.py: an rc netlist with a resistor's value broken onto a line of its own
.subckt pair da db ga gb tail vss
X0 da__1 ga tail vss__7 sky130_fd_pr__nfet_01v8 ad=2.225 pd=5.89 as=2.225 ps=5.89 w=5 l=1
X1 db gb tail vss sky130_fd_pr__nfet_01v8 ad=2.225 pd=5.89 as=2.225 ps=5.89 w=5 l=1
R0 da da__1 0.034
R1 vss vss__7
3.77213
Cw0 da vss 1.0f
Cw1 da__1 vss__7 2.5f
Cw2 db vss 3.5f
.ends pair
