* pair, extracted by Magic
.subckt pair PLUS MINUS
X0 PLUS MINUS__label1xt0 cap_cmim l=7u w=7u
Rw0 MINUS MINUS__label1xt0 0.05
Cw0 MINUS__label1xt0 untied_substrate 1.4e-15
Rsubstrate untied_substrate 0 1m
.ends pair
