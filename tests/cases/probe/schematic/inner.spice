* inner: stand-in cell

.subckt inner A B VSS
XR1 A B VSS rppd w=0.5u l=2u b=0
.ends inner
