* Test input for checks/balance.py: a cell that balance.toml does not name
.subckt other da db vss
Cw0 da vss 2.0f
Cw1 db vss 2.0f
.ends other
