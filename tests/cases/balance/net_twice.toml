# Test input for checks/balance.py: da has two counterparts, so the swap is no swap
[pair]
pairs = [["da", "db"], ["da", "ga"]]
