.subckt tx_cmfb vctr vcmref vbn vcmfb vdd vss
ecm vcmfb 0 vcmref 0 1
.ends
