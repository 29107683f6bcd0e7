# a ledger without its list
rows: []
