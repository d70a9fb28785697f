* Test input for checks/balance.py: da whole just past the 10 % bound, rc pieces of db couple 3.5 fF to vss
.subckt pair da db ga gb tail vss
X0 da ga tail vss sky130_fd_pr__nfet_01v8 ad=2.225 pd=5.89 as=2.225 ps=5.89 w=5 l=1
X1 db__1 gb tail vss__7 sky130_fd_pr__nfet_01v8 ad=2.225 pd=5.89 as=2.225 ps=5.89 w=5 l=1
R0 db db__1 0.034
R1 db__1 db__x2 12.5
R2 vss vss__7 3.77213
Cw0 da vss 3.149f
Cw1 db vss 1.0f
Cw2 db__1 vss__7 2.0f
Cw3 db__x2 vss 0.5f
Cw4 da db__1 0.7f
Cw5 ga vss 1f
Cw6 gb vss__7 1f
.ends pair
