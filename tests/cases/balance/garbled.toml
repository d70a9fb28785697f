# Test input for checks/balance.py: not TOML
[pair
pairs = [["da", "db"]
