* Test input for checks/balance.py: the 10 % bound and the 0.1 fF floor, each just inside
.subckt pair da db ga gb tail vss
X0 da ga tail vss sky130_fd_pr__nfet_01v8 ad=2.225 pd=5.89 as=2.225 ps=5.89 w=5 l=1
X1 db gb tail vss sky130_fd_pr__nfet_01v8 ad=2.225 pd=5.89 as=2.225 ps=5.89 w=5 l=1
Cw0 da vss 2.0f
Cw1 db vss 1.801f
Cw2 da tail 0.5f
Cw3 db tail 0.402f
Cw4 ga vss 1f
Cw5 gb vss 1f
Cw6 da db 0.7f
.ends pair
