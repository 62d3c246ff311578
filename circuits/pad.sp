* DQ pad with ESD
.subckt pad pad vss
Cpad pad vss {200f*cscale}
.ends pad
