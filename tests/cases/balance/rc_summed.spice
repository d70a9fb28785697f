* Test input for checks/balance.py: rc pieces of da and vss couple 3.5 fF in all, as db does whole
.subckt pair da db ga gb tail vss
X0 da__1 ga tail vss__7 sky130_fd_pr__nfet_01v8 ad=2.225 pd=5.89 as=2.225 ps=5.89 w=5 l=1
X1 db gb tail vss sky130_fd_pr__nfet_01v8 ad=2.225 pd=5.89 as=2.225 ps=5.89 w=5 l=1
R0 da da__1 0.034
R1 da__1 da__x2__t3 12.5 m=1
R2 vss vss__7 3.77213 w=0.14 l=2
R3 vss__7 vss__label12xt568 367.377
Cw0 da vss 1.0f
Cw1 da__1 vss__7 1.5f
Cw2 da__x2__t3 vss 0.5f
Cw3 da vss__label12xt568 0.5f
Cw4 db vss 3.5f
* between pieces of one net
Cw5 da da__1 4f
Cw6 vss__label12xt568 vss__7 2f
Cw7 da__1 tail 0.3f
Cw8 da__x2__t3 tail 0.2f
Cw9 db tail 0.5f
Cw10 ga vss__7 1f
Cw11 gb vss 1f
.ends pair
