# Quad and guard ring

The quad holds the four sg13_lv_nmos of the doubler, one for each drive phase (0, 90, 180 and 270
degrees), with their sources on one node SRC. Each device is 20 fingers of 4 um (80 um) at
L = 0.13 um (`design/quad.toml`). The quad was first drawn at 10 fingers. With the tail current
fixed by the mirror, the wider devices steer the tail more sharply between the phases, which
the stage needs for output power at the slow corner (DR-10 and the stage's note). A p+ substrate
guard ring on VSS encloses the quad. The same ring generator, with an empty box inside, is the
cell `guard_ring`. Every substrate tie of the tile (rings, the bank's rails and the mirror's tie
strips) places a contact every 5 um unless told otherwise, and the stage's own ring, about
1000 um around, takes one every 2 um. At the least pitch of 0.34 um the ties held most of the
extracted stage's VSS resistors (DR-28, design note Doubler stage).

## Ports

| port | layer | description |
|---|---|---|
| D0, D90, D180, D270 | Metal3 | drains, one track each below the row |
| G0, G90, G180, G270 | Metal2 | gates, one track each above the row |
| SRC | Metal3 | common source, strap over the fingers, Metal4 stacked on it |
| VSS | Metal1 | guard ring, also the gates of the dummies and the body |

## Common-centroid pattern

All devices lie in one row. Each unit is two fingers around a shared drain, and neighbouring
units share a source, which is possible because every source is SRC. A device of 20 fingers is
therefore ten units, and an even number of units gives the usual mirror. The row reads, left to
right, with A to D for 0 to 270 degrees:

    ABCDABCDABCDABCDABCDDCBADCBADCBADCBADCBA

A single dummy finger on VSS ends the row at each side. An odd number of units cannot be
mirrored. The generator then places a dummy unit in the centre slot and splits the ten slots
around it into four groups of five whose positions sum to zero, taking the split whose groups
have the closest second moments, so that a quadratic gradient also falls nearly alike on the
four devices. The first 10-finger quad was drawn that way (`ABCDDCABBD-CCAADBABDC`). A finger count that is odd, or of one unit per device, cannot be centred and
stops the generator, as do a finger under 0.3 um (the kit's minimum is 0.15 um, and a contact
needs 0.3 um), L under 0.13 um, and a finger too short for the source strap's vias.

## Wiring and current

The tail of the stage is 200 IREF. The current checks take 11.3 mA, the fast corner's tail on the
extracted stage with the mirror's 3-sigma spread and room for the crossings (DR-25), so each
device carries 2.825 mA. The kit's technology LEF allows 1 mA per um of Metal1, 2 mA per um of Metal2
to Metal4 and 0.4 mA per via, the maximum current densities of the SG13G2 process specification
(Section 2.15), which hold for 11 years at 105 C. The drain tracks are 2.9 um wide, so that a
device's current takes half of that figure, as the stage's tail path does for 125 C (design note
Doubler stage, Tail path); they were 1.4 um until the stage was drawn and 2.7 um until DR-25. A 0.26 um Metal1 strip alone would carry 0.5 mA per drain, twice
its limit, so each drain is Metal1 and Metal2 stacked over the diffusion with Via1 along its
length, and leaves on a 0.5 um Metal2 strip with seven Via2 down onto its Metal3 track. The
generator refuses widths that cannot carry `device_current`. At 20 fingers each drain strip
carries a tenth of the device's current:

| conductor | current | limit |
|---|---|---|
| drain track, Metal3, 2.9 um | 2.825 mA | 5.8 mA |
| drain strip over the row, Metal1 and Metal2, 0.26 um | 0.283 mA | 0.78 mA |
| drain strip under the row, Metal2, 0.5 um | 0.283 mA | 1.0 mA |
| Via2 onto a drain track, 7 cuts | 0.283 mA | 2.8 mA |
| source strap, Metal3 and Metal4, 3 um each | 11.3 mA | 12 mA |

Contacts carry no limit in the technology LEF and are not checked. The process specification
gives 0.3 mA a contact, and each drain's 0.283 mA spreads over its column of contacts.

## Checks and figures

`signoff run signoff/tile.toml` on commit cc7d638 (2026-12-22, held to 2 cores by taskset)
ended in SIGNOFF OPEN in 8.3 s of wall time and 12.3 s of CPU time, against the 15 core-minutes
that the architecture's budget gives to DRC, LVS and extraction of about 12 cells. It found no
DRC violation in either cell. LVS matched the quad's 5 devices (the four quad devices and the
merged dummies) and 10 ports, and extraction gave 106.5 fF and 350 resistors of wiring for the
quad. The quad measures 25.0 um by 18.2 um (455.25 um2) and the lone ring 126.8 um2.

The coupling capacitors of that run's extracted netlist (build/signoff/tile/netlists/quad.spice),
summed by net in a one-off reading that is not committed, put 21 to 25 fF of wiring on each drain net, about half
of it to SRC, mostly where the drain strips run beside and under the source wiring. No committed
command makes this split, and it was not held against a hand estimate. The tank budget must count
this wiring with the drain junctions, and the tune bench on the extracted stage will measure it.

The guard ring alone does not pass signoff's LVS, because signoff refuses an analog cell whose
schematic holds no device, and a ring holds none. It is pending as a tool row. The quad's LVS
does match the same ring drawn around its devices. Our own checks run under `make test`:

- `python -m etalon.checks.centroid` traces each gate's net through poly, contacts and metal in
  the GDS with gdstk and compares each device's gate centroid with the centre of the gate array,
  dummies included. Every device of the built quad lies 0.00 nm from the centre, against a limit
  of one grid step (5 nm).
- `python -m etalon.checks.ring` merges the p+ diffusion with klayout.db and passes only where
  it forms a closed loop around every gate, tied through contacts to the Metal1 labelled VSS,
  or to the Metal1 that a VSS label on an upper metal reaches through its via stack (as on the
  tile, where VSS is labelled on the trunk's Metal4). It passes on both cells and stands in for
  the lone ring's LVS.
- The unit tests read each device's finger count, W and L back from the GDS with gdstk and
  compare them with the netlist, and compare each cell's ports with its labels.
