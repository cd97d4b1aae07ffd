* pair, extracted by Magic
.subckt pair PLUS MINUS
X0 PLUS MINUS cap_cmim l=7u w=7u
Rw0 MINUS
.ends pair
