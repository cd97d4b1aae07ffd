* pair, extracted by Magic
.subckt pair PLUS MINUS
X0 PLUS MINUS__label1xt0 cap_cmim l=7u w=7u
Rw0 MINUS MINUS__label1xt0 0.05
