* Test input for checks/balance.py: gb, named in balance.toml, is no net of the cell
.subckt pair da db ga tail vss
X0 da ga tail vss sky130_fd_pr__nfet_01v8 w=5 l=1
X1 db ga tail vss sky130_fd_pr__nfet_01v8 w=5 l=1
Cw0 da vss 2.0f
Cw1 db vss 2.0f
Cw2 ga vss 1f
.ends pair
