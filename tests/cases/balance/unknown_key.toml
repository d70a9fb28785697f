# Test input for checks/balance.py: a misspelt key
[pair]
pair = [["da", "db"], ["ga", "gb"]]
