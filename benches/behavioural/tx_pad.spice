.subckt tx_pad pad vdd vss
cpad pad 0 200f
.ends
