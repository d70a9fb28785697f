* Test input for checks/balance.py: a card the check does not know
.subckt pair da db ga gb tail vss
X0 da ga tail vss sky130_fd_pr__nfet_01v8 ad=2.225 pd=5.89 as=2.225 ps=5.89 w=5 l=1
X1 db gb tail vss sky130_fd_pr__nfet_01v8 ad=2.225 pd=5.89 as=2.225 ps=5.89 w=5 l=1
.include models.spice
Cw0 da vss 2.0f
Cw1 db vss 2.0f
.ends pair
