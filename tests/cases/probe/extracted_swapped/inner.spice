* inner, extracted by Magic
.subckt inner A B VSS
X0 A B VSS rppd l=2u w=0.5u postsim=1
.ends inner
