* doubler, extracted by Magic
.subckt doubler OUT IN VSS
X0 IN__label1xt0 MID VSS sg13_lv_nmos w=4u l=0.13u
Rw0 IN IN__label1xt0 1.5
X1 MID OUT cap_cmim l=7u w=7u
X2 OUT VSS cap_cmim l=7u w=7u
Cw0 OUT VSS 2e-15
.ends doubler
