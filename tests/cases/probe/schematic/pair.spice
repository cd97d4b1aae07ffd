* pair: stand-in cell

.subckt pair PLUS MINUS
XC1 PLUS MINUS cap_cmim w=7u l=7u
.ends pair
