* pair, extracted by Magic
.subckt pair PLUS MINUS
X0 PLUS MINUS cap_cmim l=7u w=7u
.subckt pair_inner A B
.ends pair_inner
.ends pair
