* doubler: a stand-in stage of two cells for the probe's tests

.subckt doubler IN OUT VSS
XA IN MID VSS inner
XB MID OUT pair
XC OUT VSS pair
.ends doubler
