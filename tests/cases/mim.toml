# MIM sizes in um. Each [[drawn]] size is built and read back from its GDS; each [[refused]]
# size must stop the generator with a ValueError that says the words given.

[[drawn]]
name = "wider than long"
w = 6.0
l = 3.0

[[drawn]]
name = "narrowest, top plate widened to TM1.a"
w = 1.14
l = 1.145

[[drawn]]
name = "largest area"
w = 75.0
l = 75.0

[[refused]]
name = "width under MIM.a"
w = 1.135
l = 4.8
says = "MIM width 1.135 um is under the minimum of 1.14 um (MIM.a)"

[[refused]]
name = "length under MIM.a"
w = 4.8
l = 1.135
says = "MIM length 1.135 um is under the minimum of 1.14 um (MIM.a)"

[[refused]]
name = "both at MIM.a, area under MIM.f"
w = 1.14
l = 1.14
says = "MIM area 1.2996 um2 is under the minimum of 1.3 um2 (MIM.f)"

[[refused]]
name = "area just over MIM.g"
w = 75.0
l = 75.005
says = "MIM area 5625.3750 um2 is over the maximum of 5625.0 um2 (MIM.g)"

[[refused]]
name = "width off grid"
w = 4.802
l = 4.8
says = "MIM width 4.802 um is off the 0.005 um grid"

[[refused]]
name = "length off grid"
w = 4.8
l = 36.5025
says = "MIM length 36.5025 um is off the 0.005 um grid"

[[refused]]
name = "width not a number"
w = "wide"
l = 4.8
says = "MIM [unit] needs w and l in um"

[[refused]]
name = "length not finite"
w = 4.8
l = "nan"
says = "MIM length nan is not a length in um"

[[refused]]
name = "length missing"
w = 4.8
says = "MIM [unit] needs w and l in um"
