.subckt tx_pad pad vss
cpad pad vss {200f*cscale}
.ends tx_pad
