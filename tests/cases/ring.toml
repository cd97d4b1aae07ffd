# Edits to a built cell before the ring check. A cut clears a box on the named layers,
# given as a fraction along the ring's bottom band; an island adds a gate outside the ring.

[[case]]
name = "guard ring alone"
cell = "guard_ring"
expect = "pass"

[[case]]
name = "quad"
cell = "quad"
expect = "pass"

[[case]]
name = "gap through the bottom band"
cell = "quad"
cut = { at = 0.5, width = 0.4, layers = ["ACTIV", "PSD", "METAL1", "CONT"] }
expect = "fail"
says = "no closed p+ ring"

[[case]]
name = "gap in the implant only"
cell = "quad"
cut = { at = 0.3, width = 0.4, layers = ["PSD"] }
expect = "fail"
says = "no closed p+ ring"

[[case]]
name = "gap in Metal1 only, diffusion still closed"
cell = "quad"
cut = { at = 0.5, width = 0.4, layers = ["METAL1"] }
expect = "pass"

[[case]]
name = "notch under the corner, the side band still closes the lone ring"
cell = "guard_ring"
cut = { at = 0.02, width = 0.3, layers = ["ACTIV", "PSD"] }
expect = "pass"

[[case]]
name = "gap just past the corner of the lone ring"
cell = "guard_ring"
cut = { at = 0.08, width = 0.3, layers = ["ACTIV", "PSD"] }
expect = "fail"
says = "no closed p+ ring"

[[case]]
name = "gate outside the ring"
cell = "quad"
island = true
expect = "fail"
says = "encloses all 83 gates"

[[case]]
name = "no contacts in the ring"
cell = "guard_ring"
strip = ["CONT"]
expect = "fail"
says = "holds no contact"

[[case]]
name = "no VSS label"
cell = "guard_ring"
strip = ["METAL1_TEXT"]
expect = "fail"
says = "no VSS label on a metal that reaches Metal1"

[[case]]
name = "tile, VSS labelled on the trunk's Metal4 and reaching the ring through the foot's stack"
cell = "tile"
expect = "pass"

[[case]]
name = "tile without Via1, so the Metal4 label reaches no Metal1"
cell = "tile"
strip = ["VIA1"]
expect = "fail"
says = "no VSS label on a metal that reaches Metal1"

[[case]]
name = "tile without Via3, so the label stops on Metal4"
cell = "tile"
strip = ["VIA3"]
expect = "fail"
says = "no VSS label on a metal that reaches Metal1"
