.subckt tx_cmfb vctr vcmref vbn en vcmfb vdd vss
ecm vcmfb 0 vcmref 0 1
.ends
