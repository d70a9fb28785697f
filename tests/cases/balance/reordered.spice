* Test input for checks/balance.py: the capacitors of worst_first.spice in the other order, nets swapped on each line, da-vss in two parts
.subckt pair da db ga gb tail vss
X0 da ga tail vss sky130_fd_pr__nfet_01v8 ad=2.225 pd=5.89 as=2.225 ps=5.89 w=5 l=1
X1 db gb tail vss sky130_fd_pr__nfet_01v8 ad=2.225 pd=5.89 as=2.225 ps=5.89 w=5 l=1
Cw0 tail db 0.3f
Cw1 tail da 0.3f
Cw2 tail gb 0.8f
Cw3 tail ga 1.0f
Cw4 vss db 1.5f
Cw5 vss da 1.2f
Cw6 da vss 0.8f
.ends pair
