# Primitives

## rbias

The rbias cell is the gate-bias resistor of the doubler stage, about 10 kohm from the bias node to
each quad gate behind its 2 pF coupling capacitor. It is a chain of straight rppd segments side by
side, joined in series by Metal1 at alternate ends, inside a p+ guard ring on VSS. The same
generator (`etalon/primitives/resistor.py`) draws the rppd of the tail mirror and of the tuning
bank, which place their own ring around it.

### Parameters

| parameter | value | description |
|---|---|---|
| w | 0.5 um | width of every segment, the minimum of rule Rppd.a |
| l | 4.65 um | length of every segment, between the SalBlock edges |
| segments | 4 | straight segments in series |
| ring_margin | 0.5 um | from the pSD and EXTBlock box to the ring, at least 0.34 um (EXTB.c and pSD.c1) |
| ring_width | 0.6 um | guard ring band |

The generator stops with a ValueError for a width or length under 0.5 um (Rppd.a, Rppd.e), a
value off the 5 nm grid, or fewer than one segment. The values live in `design/rbias.toml`.

### Ports

| port | layer | description |
|---|---|---|
| PLUS | Metal1 | lower head of the first segment |
| MINUS | Metal1 | free head of the last segment, at the bottom for an even count |
| VSS | Metal1 | guard ring, also the body terminal of every segment |

### Layout

Each segment is GatPoly with SalBlock across its body and a row of contacts in each head. The
contacts sit exactly 0.2 um from the SalBlock edge, because rule Rppd.c gives that space as both
minimum and maximum. One pSD box and one identical EXTBlock box cover all segments, 0.2 um beside
the poly and 0.18 um past its ends (Rppd.b, Rppd.d, Sal.c). Drawing the two as one box keeps
EXTB.c (0.31 um from EXTBlock to pSD) out of play inside the resistor. Neighbouring segments are
0.18 um apart (Gat.b and M1.b). Rule Rppd.d asks for the EXTBlock, and Magic also recognises
rppd only under it.

Other generators call

    draw(cell, x0, y0, w, l, segments, plus, minus, body="VSS", name="R") -> Drawn

which draws into `cell.top` with the lower-left corner of the pSD box at (x0, y0) and adds one kit
instance per segment to the subcircuit (`XR<name><i> a b body rppd w=.. l=.. b=0`, inner nodes
`<name>_<i>`). `Drawn.box` covers every layer drawn, and `Drawn.plus` and `Drawn.minus` are the
Metal1 heads where the caller connects. The caller draws the substrate tie and keeps its pSD at
least 0.34 um from the box.

The rbias box is 2.94 um by 5.87 um, and the cell with its ring 5.20 um by 8.13 um (42.28 um2 in
signoff's figure).

### Value

The kit's rppd model gives each segment a body of sheet resistance times
l / (w + 12 nm) and a head resistance of rzspec / w = 35 ohm um / w at each end. The 12 nm is
6 nm in the model's weff and 6 nm more as the xw of res_rppd. At 27 C we expect:

| res corner | sheet | per segment | rbias |
|---|---|---|---|
| res_typ | 260 ohm/sq | 2501.3 ohm | 10.005 kohm |
| res_bcs | 234 ohm/sq | 2265.2 ohm | 9.061 kohm |
| res_wcs | 286 ohm/sq | 2737.5 ohm | 10.950 kohm |

`tests/test_resistor.py` runs ngspice on the committed netlist at the three res corners and holds
each value within 0.1 % of this estimate. A netlist with a segment lost or with w and l exchanged
misses it by far.

Over the corners the bench `benches/rbias.sp` puts 0.1 V from PLUS to MINUS with VSS at ground.
The row rbias_value holds the value between 8.5 and 11.5 kohm, which keeps the coupling corner
with 2 pF between 6.9 and 9.4 MHz. The figures below come from `make test` on commit 1af33ee
(extracted netlist) and from `signoff sim signoff/tile.toml rbias --schematic` on the same commit:

| corner | res | temperature | schematic | extracted |
|---|---|---|---|---|
| tt | typ | 27 C | 10.005 kohm | 10.054 kohm |
| slow | wcs | 125 C | 11.111 kohm | 11.166 kohm |
| fast | bcs | -40 C | 9.015 kohm | 9.059 kohm |
| sf_hot | typ | 125 C | 10.147 kohm | 10.202 kohm |
| fs_cold | typ | -40 C | 9.950 kohm | 9.995 kohm |

The slow corner sits 1.5 % above the wcs estimate because of the body's temperature coefficients
(tc1 = 170 ppm/K, tc2 = 0.4 ppm/K2), partly offset by the heads' negative one. The extracted value
is 0.5 % above the schematic. Magic writes each rppd with postsim=1, which lowers every head by
4.5 ohm um / w (9 ohm here), and adds about 15 ohm of contact and head wiring per head.

### Checks

- DRC, LVS (4 devices and 3 ports) and extraction with R and C pass in signoff. The same run
  found 3.9 fF and 15 resistors of wiring.
- `python -m etalon.checks.rbody GDS NETLIST` reads every rppd body (GatPoly under SalBlock and
  pSD) back from the GDS with gdstk and pairs it with an rppd instance of the netlist. It fails
  on a count mismatch or on any W or L more than 2.5 nm off, half a grid step. Every body of the
  built cell is 0.00 nm off. It runs under `make checks`.

Magic's extraction leaves the body pieces as nodes of their own, tied to ground by 1e15 ohm in the
extracted netlist and carrying only their capacitance (0.3 to 0.5 fF each to VSS). The extracted
resistor therefore hangs no body capacitance on PLUS, MINUS or the inner nodes, while postsim=1
also lowers the model's own capacitance on the assumption that extraction supplies the rest. That
is harmless at DC. What it costs the stage at 1.2 GHz was not simulated.
## mim

The MIM primitive draws one cap_cmim of the kit: a Metal5 bottom plate, the MIM dielectric, an
array of Vmim and a TopMetal1 top plate. Every figure of the drawing comes from the SG13G2 layout
rules (sections 5.21 TopVia1, 5.22 TopMetal1 and 6.11 MIM), and no kit cell is used. Two cells
are built from `design/mim.toml`: `mim` is the unit of the tuning bank and `mim_couple` is the
gate coupling capacitor of the stage. The tank and SRC capacitors will be drawn by the same
`mim.draw()` inside the stage.

| parameter | unit | mim | mim_couple |
|---|---|---|---|
| w, along x | um | 7.2 | 36.5 |
| l, along y | um | 7.2 | 36.5 |

| port | layer | description |
|---|---|---|
| PLUS | TopMetal1 | top plate, first in the netlist as signoff's LVS expects |
| MINUS | Metal5 | bottom plate, labelled on the strip below the MIM |

The netlist holds one `XC1 PLUS MINUS cap_cmim w=.. l=..` in each cell. A caller places a
capacitor with `mim.draw(cell, x0, y0, w, l, plus, minus, name)`, where (x0, y0) is the lower-left
corner of the MIM. It returns the box of all drawn shapes, the top plate and the bottom plate.

### Drawing

- Vmim are 0.42 um squares at a pitch of 0.84 um (TV1.a, TV1.b), as many as fit at least
  0.36 um inside the MIM (MIM.d), centred on it.
- The top plate encloses the vias by 0.42 um (TV1.d). That is 0.06 um more than MIM.d, so the
  top plate can pass the MIM edge by up to 0.06 um. Below 1.98 um of MIM width only one via
  fits, and the top plate is widened to 1.64 um (TM1.a) in that direction.
- The bottom plate encloses the MIM by 0.6 um (MIM.c) on three sides and reaches 1.05 um below
  it. This strip is meant for the caller's Via4 landing. It keeps a via 0.81 um from the MIM,
  which is MIM.i of earlier rule revisions. Rev. 0.4 dropped that rule, but Magic's MIM rules in
  the kit still carry it.
- The generator stops with a ValueError for a width or length under 1.14 um (MIM.a) or off the
  5 nm grid, and for an area under 1.30 um2 (MIM.f) or over 5625 um2 (MIM.g). Note that
  1.14 by 1.14 um is refused by MIM.f.

### Hand estimate

The kit's cap_cmim is an area and fringe capacitance, 1.5 fF/um2 and 40 aF/um at the typical
corner, scaled by 0.9 at cap_bcs and 1.1 at cap_wcs:

| cell | area term | fringe term | C at typ |
|---|---|---|---|
| mim | 77.76 fF | 1.15 fF | 78.91 fF |
| mim_couple | 1998.4 fF | 5.84 fF | 2.004 pF |

### Results

The unit grew from 4.8 to 7.2 um for the tuning bank (see capbank below). The table that follows
is from the 4.8 um unit. A run of the spec rows on the tree of commit a8f2d71 read the 7.2 um unit
at 80.56 fF (tt), 88.37 fF (slow) and 72.77 fF (fast), inside the moved row of 67.08 to 90.75 fF.

The bench `benches/mim.sp` drives each top plate with 1 V AC at 2.4 GHz with the bottom plate
grounded and prints C = Im(Y)/w. The figures below are from `signoff run signoff/tile.toml` on
commit ec1852c (2026-12-22), on the netlists that Magic extracted with R and C. That run took
9.1 s of wall time and 14.5 s of CPU time, held to 2 cores by taskset.

| corner | mim (fF) | mim_couple (pF) |
|---|---|---|
| tt | 36.38 | 2.013 |
| slow (cap_wcs) | 39.85 | 2.213 |
| fast (cap_bcs) | 32.92 | 1.812 |
| sf_hot | 36.40 | 2.013 |
| fs_cold | 36.37 | 2.012 |

The project rows `mim_unit` and `mim_couple` hold each capacitance within 15 % of its hand value
(30.03 to 40.63 fF and 1.704 to 2.305 pF). The extracted unit reads 3.0 % over its hand value at
tt. Its 2.0 fF of wiring is 0.40 fF between the plates, 0.66 fF from the top plate to the
substrate and 0.96 fF from the bottom plate to the substrate, and the bench sees the first two.
At slow the unit sits 1.9 % under the upper limit, so a smaller unit will need the band
reviewed because the wiring share grows as the plates shrink. The coupling capacitor reads 0.4 %
high, with 23.0 fF of wiring. DRC found no violation in either cell, LVS matched both, and
the rc extraction ran, although Magic's resistance extraction can fail on cells without a MOS.

The unit tests read each MIM's width and length back from the GDS with gdstk and compare them
with the netlist, for both cells and for three more sizes (6.0 by 3.0 um, the narrowest 1.14 by
1.145 um, and 75 by 75 um). They also run the bench on the committed schematic netlists with the
kit's cap_typ models and hold both capacitances to the hand value within 0.1 %.

## capbank

The capbank cell is the 4-bit tuning bank of the doubler tank, placed between OUTP and OUTN. Each
unit is a mim unit capacitor from OUTP to node A, an sg13_lv_nmos switch from A to B with its gate
on a TUNE bit, and a second mim unit from B to OUTN. Both switch nodes reach VSS through an rppd
chain, so an off unit does not float. Bit k has 2^k units, written as repeated instances of the
subcircuit capbank_unit in the same netlist file. The 15 units sit in a 3 by 5 array, and each
bit's units are placed symmetrically about the centre slot, which holds the LSB. A ring of 20
dummy units surrounds the array. A dummy (subcircuit capbank_dummy) holds the two MIMs only, with
both plates on VSS through a TopVia1 and a via stack to the substrate rail. A p+ guard ring on VSS
encloses everything, and every unit row has its own substrate rail tied into the ring.

### Parameters

| parameter | value | description |
|---|---|---|
| pattern | 33233 / 21012 / 33233 | bit of every active slot, top row first |
| switch_fingers | 20 | switch fingers per unit |
| switch_w | 5.5 um | per finger, 110 um in all; at least 0.64 um so the strips take a Via1 |
| switch_l | 0.13 um | switch gate length |
| path_w, path_l, path_segments | 0.5 um, 10 um, 8 | rppd chain per switch node, 41.7 kohm at 260 ohm/sq; the count must be even |
| ring_margin, ring_width | 0.5 um, 0.6 um | guard ring, and the width of every unit's rail |

The unit capacitor is [unit] of `design/mim.toml`, 7.2 by 7.2 um. The generator stops with a
ValueError for a pattern that does not hold 1, 2, 4 and 8 units, and for sizes under the rules of
the primitives that it uses.

### Ports

| port | layer | description |
|---|---|---|
| OUTP | TopMetal1 | bar above the guard ring, fed by a bus beside each active column |
| OUTN | TopMetal1 | bar below the guard ring |
| TUNE0 to TUNE3 | Metal4 | riser in the left dummy column; TUNE3 is the MSB |
| VSS | Metal1 | guard ring, unit rails, switch bulk and rppd bodies |

### Budget and hand estimate

The tank needs 1.76 pF per side at 2.4 GHz, and a differential capacitance Cd counts 2 Cd per side.
A span of plus and minus 13 % is 0.458 pF per side, or 15.3 fF of differential step per LSB at the
corner with the least capacitance (fast, cap_bcs at 0.9). The loss row asks for 5.6 kohm per side,
so one unit may load each side with at most 1/(15 x 5.6 kohm), which is 11.9 uS.

- The unit is 1.5 fF/um2 times 51.84 um2 plus 40 aF/um times 28.8 um, or 78.91 fF. On, two units
  in series give 39.5 fF between the outputs.
- Off, each MIM stays in series with the capacitance of its switch node. The rppd chain is the
  larger part of the off loss. At 2.4 GHz its body capacitance makes it a distributed RC line, and
  the conductance it presents cannot fall below about 37 uS at 0.5 um width, whatever its length.
  The loss seen from the output is that figure times the square of the MIM's divider. The switch
  node must therefore carry roughly as much capacitance as the MIM, and the 110 um switch provides
  most of it. We expect the step near 0.52 of the series value.
- On, the switch's resistance in series with the MIMs sets the loss. At the slow corner the 110 um
  switch costs 3.7 uS per unit, against the 5.95 uS that the differential budget leaves.

One-unit probe decks on the kit models (not in the project) gave these figures per unit:

| corner | on | off | step | conductance on | conductance off | span, 15 units | Rp per side |
|---|---|---|---|---|---|---|---|
| tt | 39.46 fF | 18.91 fF | 20.55 fF | 2.04 uS | 4.85 uS | 35.0 % | 6.88 kohm |
| slow | 43.36 fF | 20.00 fF | 23.36 fF | 3.65 uS | 5.00 uS | 39.8 % | 6.67 kohm |
| fast | 35.56 fF | 17.92 fF | 17.64 fF | 1.34 uS | 4.64 uS | 30.1 % | 7.18 kohm |

The chain length was taken from a sweep at 7.4 um and 44 um of switch, where 8 segments of 10 um
(about 42 kohm) gave the least off conductance. Shorter chains load the node with 1/R, and longer
ones add body capacitance.

### Results

The bench `benches/capbank.sp` drives the bank with 0.5 V AC in antiphase on each output at
2.4 GHz, with TUNE at VDD or 0 for each of the 16 codes. It prints each code's differential
capacitance Im(Y)/w, each step over the mean step, the least step, the off capacitance, the span
per side as a share of 1.76 pF, and the least parallel resistance per side, 1/(2 Re(Y)).

| corner | span (schematic) | Rp (schematic) | span (extracted) | least step (extracted) | off (extracted) | Rp (extracted) |
|---|---|---|---|---|---|---|
| tt | 34.8 % | 6.96 kohm | 22.18 % | 0.993 LSB | 458.4 fF | 3.12 kohm |
| slow | 39.5 % | 6.76 kohm | 25.62 % | 0.994 LSB | 486.6 fF | 2.39 kohm |
| fast | 29.9 % | 7.27 kohm | 18.77 % | 0.992 LSB | 430.1 fF | 3.93 kohm |
| sf_hot | 34.5 % | 6.87 kohm | 22.01 % | 0.993 LSB | 460.1 fF | 2.87 kohm |
| fs_cold | 34.9 % | 6.92 kohm | 22.25 % | 0.993 LSB | 457.7 fF | 3.24 kohm |

The schematic figures come from `signoff sim signoff/tile.toml capbank --schematic` on commit
4e9918f, whose netlist is unchanged since. The extracted figures come from
`signoff run signoff/tile.toml --only drc,lvs,pex,spec` on the tree of commit a8f2d71. DRC, LVS
and extraction with R and C pass, and the step row passes, but the extracted bank fails
capbank_span at every corner and capbank_loss at every corner. The off capacitance grows by
about 12 fF per unit, and the loss worsens at every code, most at code 15. An earlier layout with
0.5 um node tracks, two Via4 per plate and the resistors under the output buses read 1.47 kohm at
slow, so the series resistance of the wiring between each MIM and its switch is the first
suspect, with the capacitance of that wiring on the switch nodes next. The layout still needs to
be reworked (the switch directly under the plates and a shorter, wider path) before the bank can
be signed off.

### Checks

- `tests/test_capbank.py` reads every unit's bit back from the GDS with gdstk (gate jumper, Via2,
  Metal3 track and the labelled riser) and holds the units per bit, the MIM sizes and the switch
  fingers to the netlist.
- The same file runs the bench on the committed schematic netlist at tt and holds the first step
  between 0.45 and 0.60 of the series hand value. By hand, a unit of half area would read near
  0.26 and a unit with one MIM missing near 0 or above 1. Neither case was simulated.
- The bench's figures are tested on an ideal stand-in bank, with the least step early and late
  and the worst loss at code 0 and at code 15.
