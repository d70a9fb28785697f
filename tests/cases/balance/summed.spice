* Test input for checks/balance.py: SPICE suffixes, lines split with +, repeated pairs
.global vss
.subckt pair da db
+ ga gb tail vss
X0 da ga tail vss sky130_fd_pr__nfet_01v8
+ w=5 l=1
M1 db gb tail vss nfet w=5u l=1u
Rw0 tail vss 10
Cw0 da vss 1.2f
* the same nets the other way round
Cw1 vss da 0.0008p $ Magic's inline comment
Cw2 db vss 2000a
Cw3 db tail
+ 1.5e-15
Cw4 ga vss 0.001pF
Cw5 gb vss 1F
Cw6 ga ga 3f
.ends
.end
