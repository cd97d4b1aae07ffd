* pair, extracted by Magic
.subckt pair MINUS PLUS
X0 PLUS MINUS cap_cmim l=7u w=7u
.ends pair
