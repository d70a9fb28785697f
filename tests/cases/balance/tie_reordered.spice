* Test input for checks/balance.py: the capacitors of tie.spice in the other order
.subckt pair da db ga gb tail vss
X0 da ga tail vss sky130_fd_pr__nfet_01v8 ad=2.225 pd=5.89 as=2.225 ps=5.89 w=5 l=1
X1 db gb tail vss sky130_fd_pr__nfet_01v8 ad=2.225 pd=5.89 as=2.225 ps=5.89 w=5 l=1
Cw0 gb vss 1.5f
Cw1 ga vss 2.0f
Cw2 db vss 1.5f
Cw3 da vss 2.0f
.ends pair
