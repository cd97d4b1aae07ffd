* inner, extracted by Magic
.subckt inner A B VSS
X0 A B__label1xt0 VSS rppd l=2u w=0.5u
+ postsim=1
Rw0 B B__label1xt0 12.5
Cw0 A VSS 1.2e-16
.ends inner
