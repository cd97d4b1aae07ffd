# Primitives

## rbias

The rbias cell is the gate-bias resistor of the doubler stage, about 10 kohm from the bias node to
each quad gate behind its 2 pF coupling capacitor. It is a chain of straight rppd segments side by
side, joined in series by Metal1 at alternate ends, inside a p+ guard ring on VSS. The same
generator (`etalon/primitives/resistor.py`) draws the rppd DC paths of the tuning bank, which
places its own ring around them.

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

Each segment also has a PolyRes box (128/0) over its body alone, as wide as the poly and
between the SalBlock edges, where the kit's rppd PCell places it. The kit's KLayout LVS finds an
rppd only where PolyRes and EXTBlock overlap the body. It takes each PolyRes shape as one device
and measures l between the edges where the heads leave it. One box over all segments would give
a single device with 8 terminals, and a box over the whole poly would measure 5.15 um and cut the
heads off their contacts (DR-17). Magic finds rppd with or without PolyRes. With the marker in
place, `signoff run signoff/tile.toml --only drc,lvs,pex` on commit 37bf240 passed DRC and
extraction of all nine drawn cells and LVS of all but the lone guard ring, whose LVS stays on
its 'tool:' row as before.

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
are built from `design/mim.toml`: `mim` is the unit of the tuning bank, `mim_couple` is the
gate coupling capacitor of the stage (and its SRC and GATE capacitors), and `mim_tank` is the
fixed tank capacitor between OUTP and OUTN.

| parameter | unit | mim | mim_couple | mim_tank |
|---|---|---|---|---|
| w, along x | um | 7.4 | 36.5 | 2.0 |
| l, along y | um | 7.4 | 36.5 | 2.0 |

The tank MIM was 14.8 um square (331 fF) until the tank was centred on the extracted cells with
3.2 nH in the benches, then 5.72 um, and it is now 2.0 um square, centred on the extracted stage
(DR-13, design note Doubler stage, Tuning).

| port | layer | description |
|---|---|---|
| PLUS | TopMetal1 | top plate, first in the netlist as signoff's LVS expects |
| MINUS | Metal5 | bottom plate, labelled on the strip below the MIM |

The netlist holds one `XC1 PLUS MINUS cap_cmim w=.. l=..` in each cell. A caller places a
capacitor with `mim.draw(cell, x0, y0, w, l, plus, minus, name, reach, reach_length)`, where
(x0, y0) is the lower-left corner of the MIM. It returns the box of all drawn shapes, the top
plate, the bottom plate and the MIM itself.

### Drawing

- Vmim are 0.42 um squares at a pitch of 0.84 um (TV1.a, TV1.b), as many as fit at least
  0.36 um inside the MIM (MIM.d), centred on it.
- The top plate encloses the vias by 0.42 um (TV1.d). That is 0.06 um more than MIM.d, so the
  top plate can pass the MIM edge by up to 0.06 um. Below 1.98 um of MIM width only one via
  fits, and the top plate is widened to 1.64 um (TM1.a) in that direction.
- The bottom plate encloses the MIM by 0.6 um (MIM.c) on three sides and reaches 1.05 um below
  it, or above it with `reach="north"`, and further when the caller asks. This strip is meant
  for the caller's Via4 landing. It keeps a via 0.81 um from the MIM,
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
| mim | 82.14 fF | 1.18 fF | 83.32 fF |
| mim_couple | 1998.4 fF | 5.84 fF | 2.004 pF |
| mim_tank | 6.00 fF | 0.32 fF | 6.32 fF |

### Results

The bench `benches/mim.sp` drives each top plate with 1 V AC at 2.4 GHz with the bottom plate
grounded and prints C = Im(Y)/w. The figures below are from `signoff run signoff/tile.toml` in
`make test` on commit b84474d, on the netlists that Magic extracted with R and C, and for
mim_tank from `.ci/run` on commit 4e7da23.

| corner | mim (fF) | mim_couple (pF) | mim_tank (fF) |
|---|---|---|---|
| tt | 84.94 | 2.013 | 6.815 |
| slow (cap_wcs) | 93.19 | 2.213 | 7.417 |
| fast (cap_bcs) | 76.71 | 1.812 | 6.214 |
| sf_hot | 84.97 | 2.013 | 6.817 |
| fs_cold | 84.92 | 2.012 | 6.813 |

The project rows `mim_unit` and `mim_couple` hold each capacitance within 15 % of its hand
value (70.83 to 95.82 fF and 1.704 to 2.305 pF). The tank MIM is small beside its plates' wiring
(0.96 fF in the extraction), so its row holds the hand value times the MIM corners with 2 fF on
top, 5.69 to 8.95 fF; it reads 7.8 % over its hand value at tt. The unit grew from 4.8 um to 7.4 um for the tuning
bank's budget, and its row moved with it. The extracted unit reads 1.9 % over its hand value at
tt, from the wiring between the plates and from the top plate to the substrate. At slow it sits
2.7 % under the upper limit. The coupling capacitor reads 0.4 %
high, with 23.0 fF of wiring. DRC found no violation in either cell, LVS matched both, and
the rc extraction ran, although Magic's resistance extraction can fail on cells without a MOS.

The unit tests read each MIM's width and length back from the GDS with gdstk and compare them
with the netlist, for both cells and for three more sizes (6.0 by 3.0 um, the narrowest 1.14 by
1.145 um, and 75 by 75 um). They also run the bench on the committed schematic netlists with the
kit's cap_typ models and hold both capacitances to the hand value within 0.1 %.

## mirror

The tail mirror sinks about 200 IREF (10 mA) from the quad's common source SRC, so the stage's
average current follows the chip's bias generator and not the process. It is a cascode of
sg13_lv_nmos. IREF enters at the drain of the reference cascode, which is also the gate of the
mirror level, so the pin sits one gate voltage above VSS. The cascode gates are a port of their
own, CASCODE, which the stage's bias cell holds about 0.57 V above VSS. The reference cascode
keeps the reference's drain near the output's drain voltage, so the ratio holds down to an OUT
voltage of about 0.3 V.

The mirror was redrawn for the extracted stage (DR-12, DR-15). Magic extracts every finger as
its own PSP instance, and the first drawing (four reference and 800 output fingers of 2.4 um,
and as many cascode fingers of 6 um) gave 1638 of them, which took 71 of the 85 s that 5 ns of
the extracted stage's drive bench cost. The kit's current per micron also changes with the
finger's width (18.7 uA/um at 2 um against 27.5 uA/um at 44 um, DR-15), so the matched devices
keep one finger width and the count of fingers sets the ratio: one reference finger and 200
output fingers, all 16 um by 1 um. The cascodes need no matching and take few wide fingers.

An earlier version biased the cascode itself through 3.5 kohm of rppd from IREF to the mirror's
gates. It met every row of its own bench, but in the stage it took some 50 ns to settle after the
drive started, because the step on SRC coupled into the cascode gate and could only leave through
the reference (DR-11). With the cascode gates on the bias cell's divider, the same step lands on
a node of a few hundred ohms.

| port | layer | description |
|---|---|---|
| IREF | Metal3 | reference current in, gates of the mirror level; left bus |
| CASCODE | Metal3 | gates of the cascode level; left bus |
| OUT | Metal4 | tail current in, the stage's SRC; two sheets over the cascode level |
| VSS | Metal3 | sources, substrate ties and guard ring; left bus |

### Parameters

| parameter | value | description |
|---|---|---|
| ratio | 200 | output fingers over the one reference finger |
| w, l | 16 um, 1.0 um | every finger of the mirror level, reference, output and dummies |
| rows | 5 | rows of the mirror level, 40 output fingers each; the reference is at the centre of the middle one |
| cascode_fingers, cascode_w, cascode_l | 40, 90 um, 0.4 um | output cascode, 3600 um |
| reference_cascode_w | 30 um | one finger at cascode_l |
| tail_current | 11.3 mA | the greatest tail, for the current checks of the mirror and the stage (DR-25) |

The values live in `design/mirror.toml`. The generator stops with a ValueError for an even row
count (no middle row), output fingers that do not fill the rows as two-finger units, a row whose
units cannot sit evenly on both sides of the reference, an odd cascode finger count, a finger
under the kit's minimum, and any conductor of the tail path over the kit's average current
density (the DCCURRENTDENSITY of the technology LEF, 1 mA/um on Metal1 and 2 mA/um on Metal2 to
Metal4): the XOUT bus, the VSS buses, the XOUT straps and the Metal2 columns of the cascode
level, and the tie strips. The XOUT bus grew from 5.5 um to 5.7 um when the checks' tail went
from 10.5 mA to 11.3 mA. These conductors inside the mirror are held to the kit's 105 C figures;
only the stage's own tail path is held to half of them for 125 C.

### Layout

- The mirror level is 5 rows of 20 two-finger output units around shared XOUT drains, with a
  dummy finger at each row end. The middle row holds the reference finger at its centre, and
  the finger after it shares the reference's drain and is held off with its gate on VSS, so the
  reference has a gate finger at the same pitch on both sides.
- Every row has a p+ tie strip under it, with Metal2 over it, which carries the sources' current
  to VSS buses on both sides. The lowest tie runs into the guard ring. The ties and the ring
  take a contact every 5 um, as every substrate tie of the tile does (DR-28).
- Each row's XOUT drains leave on a Metal2 track over the row to the XOUT bus on the right. In
  the middle row the track parts around the reference drain meet again on Metal3.
- The cascode level is one row of 40 fingers of 90 um right of the XOUT bus, about as high as
  the mirror level, with ties on both sides (every N+ diffusion within 20 um of a tie, LU.b).
  Each of its source and drain strips carries a Metal2 column. Metal3 straps cross the row,
  XOUT and OUT in turn: the XOUT straps run on into the XOUT bus, and the OUT straps rise to two
  Metal4 sheets, each under the 30 um that would need slits (Slt.c), where OUT is labelled.
- The reference cascode is one finger of 30 um left of the buses. Its source meets the
  reference drain through a Metal4 route across the buses, its drain the IREF bus on Metal2, and
  its gate the CASCODE bus. The cascode level's gate bar reaches the CASCODE bus on Metal4 along
  the top.
- The cell is 114.4 um by 95.5 um with its guard ring, against 151 um by 97 um before.

`signoff extract signoff/tile.toml mirror` on commit 2a7ba5f gives 253 PSP instances (the 201
matched fingers, the held-off finger, 10 dummies and 41 cascode fingers) and 2596 resistors,
against 1638 and 12,705 before.

### Hand estimates

- The pin sits at the gate voltage of the mirror level at 50 uA in one 16 um by 1 um finger.
  A dc sweep of that finger alone at tt (Vds = 0.28 V, the kit's models) reaches 50 uA at
  0.339 V with gm/Id = 12.4 /V, so the headroom at 1.2 V is about 0.86 V. The bench below reads
  0.853 V at tt.
- The ratio's spread is set by the reference, whose area is 16 um2. The kit's mismatch gives
  sigma(Vt) = 3.9 mV um / 4 um = 0.975 mV and sigma(beta) = 0.5 % um / 4 um = 0.125 %. With
  gm/Id = 12.4 /V the current spread is sqrt((12.4 x 0.975 mV)^2 + 0.125 %^2) = 1.22 %, and the
  output's 200 times larger area adds 0.09 % in quadrature. The bench reads 1.17 %, against a
  row of 2.5 %. The first drawing's reference was 5.76 um2 and read 2.03 %.
- The cascodes were sized with the mirror level fixed, on the schematic at the five corners
  (operating points of a sizing script not kept in the repository). 40 output cascode fingers
  of 120 um at L = 0.5 um put XOUT 56 mV higher at 1.0 V than at 0.3 V on OUT, and the ratio
  errors at the two voltages lay 3.4 to 4.1 % apart. 40 fingers of 90 um at L = 0.4 um put
  them 2.5 to 3.1 % apart, which fits the plus and minus 3 % of the rows. The one reference
  cascode finger then sets XREF between the two XOUT levels. Beside 120 um output fingers a
  24 um one read 0.0 % and +3.4 % at tt, because a narrow finger carries less current per
  micron than a wide one. 30 um centres the two beside 90 um fingers.

### Results

The bench `benches/mirror.sp` feeds IREF from VDD at the corner's value, takes CASCODE from the
stage's bias cell, holds OUT at 0.3 V and then at 1.0 V, and prints the ratio of the tail current
to 200 IREF, VDD - V(IREF) and the cascode voltage. The figures are from
`signoff sim signoff/tile.toml mirror` on commit 2a7ba5f with KLU, on the netlists that Magic
extracted with R and C from the mirror and from the bias cell.

| corner | ratio error at 0.3 V | ratio error at 1.0 V | VDD - V(IREF) |
|---|---|---|---|
| tt | -1.08 % | +1.56 % | 0.853 V |
| slow | -1.76 % | +1.41 % | 0.731 V |
| fast | -0.87 % | +1.84 % | 0.989 V |
| sf_hot | -1.59 % | +1.67 % | 0.754 V |
| fs_cold | -0.96 % | +1.60 % | 0.968 V |

Over 40 mismatch samples at tt the ratio's sigma over mean is 1.17 % at 0.3 V and 1.18 % at
1.0 V. The project rows hold the error within 3 % at both voltages at every corner, the spread at
2.5 %, and the headroom at 0.3 V at every corner. The tightest is the ratio at 0.3 V at slow,
1.24 % inside its row. The bench runs 45 times (five corners and 40 samples, whose one run each
feeds both spread rows), and those runs took 38 s of wall time and 1.6 core-minutes, extraction
included, against 33.7 core-minutes for the first drawing with the default solver. In the
`make test` of `.ci/run` on commit ac5077d the 45 runs took 74.6 s in all,
each timed from the writing of its deck to the last write of its log.

The unit tests read the gate sizes back from the GDS with gdstk, trace the drain of every
finger on IREF through the layout (`etalon.checks.gdsnets`), and hold one finger width for all
212 fingers of the mirror level, one reference finger against 200 output fingers, and the
held-off finger's gate on VSS. They also run the committed schematic netlist with the bias cell
at tt, where the ratio lies within 3 % of the drawn width ratio of 200 at both voltages.

The bench is DC only. The mirror's settling after a step on OUT, which DR-11 is about, is seen
only in the stage's drive bench.

## capbank

The tuning bank sets the tank's capacitance between OUTP and OUTN in 16 steps. Each unit is a
mim unit capacitor from OUTP to a switch node A, an sg13_lv_nmos switch from A to B with its gate
on a TUNE bit, and a second unit from B to OUTN. Bit k has 2^k units, written as repeated
instances of the subcircuit capbank_unit. The units of a bit share their nodes A and B, and each
node of each bit reaches VSS through one rppd chain, so an off bit does not float.

| port | layer | description |
|---|---|---|
| OUTP, OUTN | TopMetal1 | spines over the top plates of each side, labelled at mid-height |
| TUNE0 to TUNE3 | Metal2 | lines at the column's edges, bits 0 and 1 left, 2 and 3 right; TUNE3 is the MSB |
| VSS | Metal1 | guard ring, slot rails, switch bulk, rppd bodies and dummies |

### Parameters

| parameter | value | description |
|---|---|---|
| order | 011333333332222 | bit of each unit, bottom to top; the units of a bit sit together |
| switch_fingers, switch_w, switch_l | 8, 14.7 um, 0.13 um | switch of each unit, 117.6 um |
| path_w, path_l, path_segments | 0.5 um, 20.6 um, 4 | rppd chain per node of a bit, 42.9 kohm |
| unit | 7.4 by 7.4 um | [unit] of `design/mim.toml`, 83.32 fF by hand |

The values live in `design/capbank.toml`. The generator stops with a ValueError for an order that
does not hold 1, 2, 4 and 8 units or splits a bit, an odd finger count, a switch too wide for the
room beside the TUNE lines, a finger too short for both straps, and sizes under the rules of the
primitives that it uses.

Magic extracts every finger and every rppd segment as its own device, and every one of them
costs the extracted stage's benches time (DR-12). The bank was first drawn with 28 fingers of
4.2 um in each switch and 16 segments of 5 um in each DC path, 420 PSP instances and 128 rppd in
its extracted netlist. It is now drawn with 8 fingers of 14.7 um and 4 segments of 20.6 um, the
same switch width and the same path resistance, and `signoff extract signoff/tile.toml capbank`
on commit 3fc747c gives 120 PSP instances, 32 rppd, 102 MIMs (30 unit MIMs and 72 dummy MIMs),
1320 wire resistors and 894 wire capacitors.

### Layout

- The 15 units are one column of slots, with a ring of dummy slots around it (three columns of
  17 rows, 36 dummies). A dummy holds the same two MIMs with every plate on VSS. Its plates are
  joined on Metal5 and TopMetal1, and the dummies' top plates meet on TopMetal1 down the outer
  columns and across the end rows.
- In each unit the switch row lies under both MIMs, its fingers running along x with a gate
  strap at each end, so that the TUNE line on either side takes the gate and a finger's gate
  resistance is a quarter of what one strap would leave. A Metal2 and Metal3 strap over the
  left half of the fingers joins the A drains, and one over the right half the B drains, 0.8 um
  apart. The plate on A
  reaches down past the A strap and the plate on B up past the B strap, each with two rows of
  Via4 and a Metal4 sheet over its own strap alone. Every fF between A and B counts twice in the
  off capacitance, so nothing of one node crosses the other's strap, and the drain strips are
  0.21 um wide instead of 0.26 um.
- Metal4 links join the nodes of the units of one bit beside the switch row. The DC paths of a
  bit lie across the dummy slots beside the bit's first unit, A on the left and B on the right,
  above each dummy's tie stack; the dummy columns are 22.4 um wide to hold the 20.6 um segments.
- Every slot has a p+ rail along its bottom, tied into the guard ring at both sides. The rails and
  the ring take a contact every 5 um (DR-28).

### Budget and hand estimate

The tank needs 1.76 pF per side at 2.4 GHz, and a differential capacitance Cd counts 2 Cd per
side. The span of plus and minus 13 % is 0.458 pF per side at the typical MIM, which the MIM
corners scale by 0.9 and 1.1 (DR-6). The loss row asks for 5.6 kohm per side at the worst code.

- On, a unit is two MIMs in series, 41.66 fF across the outputs. Off, each MIM stays in series
  with its switch node's capacitance, about 0.65 fF per um of switch in a schematic probe, so a
  unit's step is 83/(83 + 76) = 0.52 of the series value at 117.6 um.
- At 2.4 GHz an rppd chain of 0.5 um is a distributed RC line. The conductance it hangs on its
  node cannot fall below sqrt(w c / 2 r), about 37 uS with the model's body capacitance, whatever
  its length. With a chain on each node of each unit, the 30 chains of an all-off bank cost more
  than the loss row allows unless the switch nodes carry as much capacitance as the MIMs, which
  halves the span. One chain per node of each bit, 8 in all, leaves the off loss far inside the
  budget.
- On, the switch's resistance in series with the MIMs sets the loss at the slow corner, about
  4.7 ohm on each side for 117.6 um. Magic's extraction counts 9 ohm a via and 17 ohm a contact,
  and the first drawing of this floorplan put 2.2 ohm of wiring (DC, from a bottom plate to its
  switch's drains) in series with each MIM. The straps, sheets and Via4 rows above bring that to
  1.35 ohm in the extracted netlist of the run below.

### Results

The bench `benches/capbank.sp` drives the bank with 0.5 V AC in antiphase on each output at
2.4 GHz, with TUNE at VDD or 0 for each of the 16 codes. It prints each code's differential
capacitance Im(Y)/w, each step over the mean step, the least step, the off capacitance (code 0),
the span per side as a share of 1.76 pF, and the least parallel resistance per side, 1/(2 Re(Y)).
The extracted figures are from `signoff sim signoff/tile.toml capbank` on commit 3fc747c (the
lean drawing, 17.8 s wall and 0.63 core-minutes for the five corners), and the schematic ones from
`signoff sim signoff/tile.toml capbank --schematic` on the same tree.

| corner | span, schematic | span, extracted | least step, extracted | off capacitance, extracted | Rp per side, schematic | Rp per side, extracted |
|---|---|---|---|---|---|---|
| tt | 36.3 % | 28.7 % | 0.962 LSB | 394.2 fF | 15.2 kohm | 10.1 kohm |
| slow | 41.2 % | 32.8 % | 0.964 LSB | 419.6 fF | 9.20 kohm | 6.49 kohm |
| fast | 31.2 % | 24.5 % | 0.959 LSB | 369.4 fF | 20.4 kohm | 13.9 kohm |
| sf_hot | 35.9 % | 28.4 % | 0.962 LSB | 397.0 fF | 11.2 kohm | 7.97 kohm |
| fs_cold | 36.4 % | 28.8 % | 0.962 LSB | 392.9 fF | 17.7 kohm | 11.5 kohm |

The rows hold the span at 26 % at the typical MIM, 28.6 % at slow and 23.4 % at fast, every step
at 0.5 LSB and the loss at 5.6 kohm per side. Every row passes, with 4.7 % of margin on the span
at fast and 16 % on the loss at slow. The first drawing (28 fingers of 4.2 um, commit b84474d)
read 24.1 % and 5.80 kohm there: the wide fingers have fewer drain strips between A and B and
less gate and strap wiring in series with the MIMs. The span and the loss still trade against
each other through the switch's width. Extraction costs about a fifth of the span, because the
straps couple A to B and the wiring adds capacitance to the nodes.

With the deliberate test bug `tests/faults/cut_unit_cap.patch`, which leaves the last MSB unit
out of both views, the first drawing's least step fell to 0.044 LSB at slow and stayed under
0.051 LSB at every corner (commit b84474d). On the lean drawing it reads 0.054 LSB at slow and
0.054 to 0.061 LSB over the five corners (`.ci/run` on commit ac5077d), so the fault entry is
still caught by capbank_step, and by tune_step on the stage (0.030 LSB at slow).

### Checks

- `tests/test_capbank.py` reads every unit's bit back from the GDS with gdstk (the Via1 of its
  gate on a labelled TUNE line), and holds the units per bit, the dummies, the MIM sizes and the
  switch fingers to the netlist. The DC paths' bodies are read back by `etalon.checks.rbody`,
  which `make checks` also runs on the bank.
- The same file runs the bench on the committed schematic netlist at tt and holds the first step
  between 0.45 and 0.60 of the series hand value (0.52 expected). By hand, a unit of half the
  area reads 0.18 and a missing series MIM about 1.
- The bench's figures are tested on an ideal stand-in bank, with the least step early and late
  and the worst loss at code 0 and at code 15.

## Netlist views and the kit's LVS

Every cell has two netlist views, written by `python -m etalon.build` from the same subcircuit:
`netlist/CELL.spice` for ngspice and signoff, and `netlist/CELL.cdl` for the kit's KLayout LVS
deck. signoff's [[rebuilt]] check compares both with the rebuilt views in `build/netlist`. The
CDL view writes each kit device under its own letter, with the parameters of the SPICE view:

| device | SPICE view | CDL view |
|---|---|---|
| sg13_lv_nmos | `XM1 D G S B sg13_lv_nmos w=.. l=.. ng=..` | `M1 D G S B sg13_lv_nmos w=.. l=.. ng=..` |
| rppd | `XRR0 A B VSS rppd w=.. l=.. b=0` | `RR0 A B VSS rppd w=.. l=.. b=0` |
| cap_cmim | `XC1 P M cap_cmim w=.. l=..` | `C1 P M cap_cmim w=.. l=..` |
| ptap1 | none | `RTIE VSS sub! ptap1 A=..p P=..u` |
| own cell | `XB0_0 .. capbank_unit` | `XB0_0 .. / capbank_unit` |

The third terminal of an rppd is the substrate under it, which the deck joins to the p-well, so
it is VSS in every cell that sits in a ring. Two rules of the deck shape the view:

- The deck removes a device whose terminals all sit on one net from the layout side only. Such a
  device (the bank's dummy MIMs, both plates on VSS) stays in the CDL view as a comment line
  starting with `* shorted:`, or the bank could never match.
- A ptap1 is a device to the deck and a wire to ngspice and to signoff. Only the lone guard ring
  cell marks its ring as one, with Substrate (40/0) over the ring's Activ and a `sub!` text
  inside it, as the kit's ptap1 PCell does. Its CDL view lists the tie from VSS to the substrate
  with the ring's area and perimeter (25.44 um2 and 84.8 um). Its SPICE view holds no device,
  so signoff's LVS of the ring stays on its 'tool:' row. Rings that other cells draw around
  their devices carry no marker, and the deck reads them as plain substrate contacts.

The stage is a netlist only until it is laid out. Its CDL view, like its SPICE view, holds the
stage's own subcircuit and names the cells' subcircuits without repeating them.

### make kit-lvs

`python -m etalon.checks.kitlvs`, which `make kit-lvs` and `make test` run, calls the kit's
`run_lvs.py` under `$PYTHON_EXE` on every drawn cell of `etalon.build`, each with its GDS from
`build/gds` and its CDL view from `build/netlist`, in a run folder of its own under
`build/kit-lvs/CELL`. The options are:

- Flat mode. The markers that the deck needs (PolyRes, Substrate, the MIM and its plates) are
  spread over parent and child cells, and the deck's alignment flattens the schematic's own
  subcircuits into the top to match. A trial in deep mode on commit b80ff6f (the kit's script
  run directly on capbank, guard_ring and rbias) failed the bank, and each run took 16 to 18 s
  against 4 to 5 s flat, though signoff was running beside it.
- No series or parallel combination of resistors (`--no_series_res --no_parallel_res`), so each
  rppd segment is compared with its own w and l. MOS fingers are still combined, so a device of
  ng fingers matches its total width.
- Strict top-level ports and no implicit nets, the deck's defaults, so every port must be
  labelled in the layout.

A cell passes only when the deck's log holds exactly one verdict line and it reads "Netlists
match", the log names the CDL view given, and the `.lvsdb` report pairs every circuit, net,
device and pin. A missing GDS or CDL view, a layout of more than 1,000,000 shapes (flat count), a
crash, a run over 600 CPU s, or a log without a verdict line fails the cell. A cell can be
excused by a row `kit_lvs:CELL` in `signoff/pending` whose reason starts with 'tool:'. Such a
cell passes while it does not match, and fails the step as soon as it matches, so the row must
then go. No cell has such a row now.

The run of `make kit-lvs` in `.ci/run` on a clean clone of commit ac5077d (9 cells, while no
other run shared the machine):

| cell | verdict | wall time | CPU time |
|---|---|---|---|
| quad | match | 4.3 s | 4.3 s |
| guard_ring | match | 5.1 s | 5.1 s |
| rbias | match | 3.9 s | 3.9 s |
| mim | match | 3.8 s | 3.8 s |
| mim_couple | match | 5.2 s | 5.2 s |
| mirror | match | 4.5 s | 4.4 s |
| mim_tank | match | 3.7 s | 3.6 s |
| capbank | match | 4.0 s | 4.0 s |
| bias | match | 3.5 s | 3.5 s |

That is 38.1 s and 0.63 core-minutes in all. About 3 s of each run is the deck's fixed cost, so
the mirror (45,308 shapes) takes little more than the unit MIM (71 shapes). `tests/test_kitlvs.py`
runs the deck to the end 8 times on mim and rbias, and twice more until a limit stops it, in
about 36 s. It holds that a device one grid step
wider, a segment one grid step longer and a renamed port fail, that rbias extracts exactly its
four rppd segments with w = 0.5 um and l = 4.65 um in one chain, that a missing GDS, CDL view or
kit and a run past the CPU or wall limit fail, that a run folder without a verdict line or with
a report that disagrees with the log fails, and that a cell on a tool row fails once it matches.

