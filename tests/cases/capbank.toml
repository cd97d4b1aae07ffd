# Bank parameters that must stop the generator with a ValueError that says the words given.
# Each [[refused]] changes the values of design/capbank.toml by its own keys.

[[refused]]
name = "an MSB unit given to bit 2"
order = "011333333322222"
says = "bit 2 has 5 units in the order, not 4"

[[refused]]
name = "LSB twice"
order = "001333333332222"
says = "bit 0 has 2 units in the order, not 1"

[[refused]]
name = "unit that is no bit"
order = "411333333332222"
says = "must be a string of bits from 0 to 3"

[[refused]]
name = "a bit split in two"
order = "011333322223333"
says = "the units of a bit must sit next to each other"

[[refused]]
name = "order not a string"
order = ["0", "1"]
says = "must be a string of bits"

[[refused]]
name = "odd switch finger count"
switch_fingers = 27
says = "switch finger count 27 must be even and at least 2"

[[refused]]
name = "finger count not whole"
switch_fingers = 2.5
says = "switch finger count 2.5"

[[refused]]
name = "switch row taller than the slot"
switch_fingers = 18
says = "a switch of 18 fingers .* does not fit in a slot"

[[refused]]
name = "switch finger just longer than the room between the TUNE lines"
switch_w = 18.66
says = "a switch finger of 18.66 um does not fit between the TUNE lines"

[[refused]]
name = "switch finger too short for both straps"
switch_w = 1.775
says = "switch finger of 1.775 um leaves straps of"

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
path_segments = 15
says = "15 path segments: the count must be even"

[[refused]]
name = "DC path just longer than a slot"
path_l = 20.785
says = "a DC path of 22.005 um does not fit across a slot of 22.4 um"

[[refused]]
name = "DC path of more segments than a slot is high"
path_segments = 12
says = "a DC path of 12 segments .* does not fit in a slot"

[[refused]]
name = "ring margin under EXTB.c and pSD.c1"
ring_margin = 0.335
says = "ring margin 0.335 um must be on the grid and at least 0.34 um"

[[built]]
name = "smallest legal values"
switch_fingers = 2
switch_w = 1.78
switch_l = 0.13
path_l = 0.5
path_segments = 2
ring_margin = 0.34

[[built]]
name = "longest finger, tallest row and longest DC path"
switch_fingers = 16
switch_w = 18.655
path_l = 20.78
path_segments = 10
