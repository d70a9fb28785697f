# Test input for checks/balance.py: counterparts of the test cells
[pair]
pairs = [["da", "db"], ["ga", "gb"]]

[lone]
pairs = [["a", "b"]]

[tracks]
pairs = [["a", "b"]]
