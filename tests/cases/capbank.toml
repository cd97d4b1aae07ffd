# Bank parameters that must stop the generator with a ValueError that says the words given.
# Each [[refused]] changes the values of design/capbank.toml by its own keys.

[[refused]]
name = "an MSB slot given to bit 2"
pattern = ["33233", "21012", "33223"]
says = "bit 2 has 5 units in the pattern, not 4"

[[refused]]
name = "LSB twice"
pattern = ["33233", "21002", "33233"]
says = "bit 0 has 2 units in the pattern, not 1"

[[refused]]
name = "slot that is no bit"
pattern = ["33233", "21412", "33233"]
says = "every slot must be a bit from 0 to 3"

[[refused]]
name = "rows of unequal length"
pattern = ["332333", "21012", "3323"]
says = "the rows of the bank pattern differ in length"

[[refused]]
name = "pattern not a list"
pattern = "33233"
says = "must be a list of rows"

[[refused]]
name = "no switch finger"
switch_fingers = 0
says = "switch finger count 0 is not a whole number of at least 1"

[[refused]]
name = "finger count not whole"
switch_fingers = 2.5
says = "switch finger count 2.5"

[[refused]]
name = "switch finger under the contact width"
switch_w = 0.295
says = "under 0.3 um, the least that holds a source/drain contact"

[[refused]]
name = "switch finger too short for a Via1 on its strips"
switch_w = 0.635
says = "switch finger 0.635 um is under 0.64 um"

[[refused]]
name = "switch gate under the kit's minimum"
switch_l = 0.125
says = "gate length 0.125 um is under the kit's minimum of 0.13 um"

[[refused]]
name = "path narrower than Rppd.a"
path_w = 0.495
says = "rppd width 0.495 um is under 0.5 um"

[[refused]]
name = "odd path segments"
path_segments = 7
says = "7 path segments: the count must be even"

[[refused]]
name = "ring margin under EXTB.c and pSD.c1"
ring_margin = 0.335
says = "ring margin 0.335 um must be on the grid and at least 0.34 um"

[[built]]
name = "smallest legal values"
switch_fingers = 1
switch_w = 0.64
switch_l = 0.13
path_l = 0.5
path_segments = 2
ring_margin = 0.34
