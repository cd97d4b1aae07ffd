* pair, extracted by Magic
.subckt pair PLUS MINUS
X0 PLUS MINUS cap_cmim l=7u w=7u
%%% 0x1f 0x00 0x7e
.ends pair
