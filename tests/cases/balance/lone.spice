* Test input for checks/balance.py: the swap maps the one net pair to itself
.subckt lone a b
Cw0 a b 2.0f
.ends lone
