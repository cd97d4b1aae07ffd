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
