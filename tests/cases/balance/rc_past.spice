* Test input for checks/balance.py: rc pieces of da couple 3.5 fF to vss, db whole just past the 10 % bound
.subckt pair da db ga gb tail vss
X0 da__1 ga tail vss__7 sky130_fd_pr__nfet_01v8 ad=2.225 pd=5.89 as=2.225 ps=5.89 w=5 l=1
X1 db gb tail vss sky130_fd_pr__nfet_01v8 ad=2.225 pd=5.89 as=2.225 ps=5.89 w=5 l=1
R0 da da__1 0.034
R1 da__1 da__x2 12.5
R2 vss vss__7 3.77213
Cw0 da vss 1.0f
Cw1 da__1 vss__7 2.0f
Cw2 da__x2 vss 0.5f
Cw3 db vss 3.149f
Cw4 da db__1 0.7f
Cw5 db da__x2 0.1f
Cw6 da__1 db 0.1f
Cw7 ga vss 1f
Cw8 gb vss__7 1f
.ends pair
