.subckt tx_bias iref en vbn vdd vss
rb iref 0 6k
rv iref vbn 1
.ends
