* Test input for checks/balance.py: two misses of equal excess
.subckt pair da db ga gb tail vss
X0 da ga tail vss sky130_fd_pr__nfet_01v8 ad=2.225 pd=5.89 as=2.225 ps=5.89 w=5 l=1
X1 db gb tail vss sky130_fd_pr__nfet_01v8 ad=2.225 pd=5.89 as=2.225 ps=5.89 w=5 l=1
Cw0 da vss 2.0f
Cw1 db vss 1.5f
Cw2 ga vss 2.0f
Cw3 gb vss 1.5f
.ends pair
