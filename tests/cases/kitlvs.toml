# Edits to a built cell's CDL view before the kit's LVS. Each edit replaces its old text,
# which must occur exactly once, by the new.

[[case]]
name = "mim as built"
cell = "mim"
expect = "match"

[[case]]
name = "mim one grid step wider"
cell = "mim"
edits = [["w=7.4u", "w=7.405u"]]
expect = "mismatch"

[[case]]
name = "mim port renamed"
cell = "mim"
edits = [[".SUBCKT mim PLUS MINUS", ".SUBCKT mim TOP MINUS"], ["C1 PLUS MINUS", "C1 TOP MINUS"]]
expect = "mismatch"

[[case]]
name = "rbias one segment one grid step longer"
cell = "rbias"
edits = [["RR2 R_2 R_3 VSS rppd w=0.5u l=4.65u", "RR2 R_2 R_3 VSS rppd w=0.5u l=4.655u"]]
expect = "mismatch"

# A bit without its via leaves its drain on a net of its own. The deck pairs those nets with a
# warning, because the bits of one word line are alike, and the step takes that as a match.
[[case]]
name = "rom as built"
cell = "rom"
expect = "match"

[[case]]
name = "rom with a via dropped from bit 0 of word 0"
cell = "rom"
edits = [["MBIT0_0 BL0 WL0 VSS VSS", "MBIT0_0 D0_0 WL0 VSS VSS"]]
expect = "mismatch"

[[case]]
name = "rom with a via added to bit 1 of word 0"
cell = "rom"
edits = [["MBIT0_1 D0_1 WL0 VSS VSS", "MBIT0_1 BL1 WL0 VSS VSS"]]
expect = "mismatch"
