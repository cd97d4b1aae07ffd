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
| w, along x | um | 4.8 | 36.5 |
| l, along y | um | 4.8 | 36.5 |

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
| mim | 34.56 fF | 0.77 fF | 35.33 fF |
| mim_couple | 1998.4 fF | 5.84 fF | 2.004 pF |

### Results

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

## mirror

The tail mirror sinks about 200 IREF (10 mA) from the quad's common source SRC, so the stage's
average current follows the chip's bias generator and not the process. It is a cascode of
sg13_lv_nmos whose cascode is self-biased: IREF enters at the cascode gates, and an rppd of about
3.5 kohm drops I·R from there to BIAS, the gate of the mirror level. The reference cascode's drain
closes the loop on BIAS. This keeps the IREF pin one gate voltage plus I·R above VSS, where a
second diode stack would put it two gate voltages up (DR-9).

| port | layer | description |
|---|---|---|
| IREF | Metal3 | reference current in, cascode gates; left bus |
| OUT | Metal4 | tail current in, the stage's SRC; collector above the cascodes |
| VSS | Metal3 | sources, substrate ties and guard ring; left bus |

### Parameters

| parameter | value | description |
|---|---|---|
| ratio | 200 | output fingers over reference fingers, both levels |
| reference_fingers | 4 | two units of two fingers around a shared drain |
| w, l | 2.4 um, 0.6 um | finger of the mirror level |
| cascode_w, cascode_l | 6.0 um, 0.5 um | finger of the cascode level |
| rows | 6 | rows of 67 units in each level |
| resistor_w, resistor_l, resistor_segments | 0.5 um, 2.0 um, 3 | rppd from IREF to BIAS |
| tail_current | 10.5 mA | the fast corner's tail, for the current check |

The values live in `design/mirror.toml`. The generator stops with a ValueError for an odd or zero
reference finger count, reference units that cannot sit symmetrically in the middle rows, units
that do not fill the rows evenly or leave no centre slot, a finger under the kit's minimum, and
any conductor of the tail path over the kit's average current density (the DCCURRENTDENSITY of
the technology LEF, 1 mA/um on Metal1 and 2 mA/um on Metal2 to Metal4).

### Layout

- The mirror level is 6 rows of 67 two-finger units with a dummy finger at each row end. The
  four reference fingers are the centre units of rows 2 and 3, so their centroid is the array's
  centre and every output unit around them shares their gate strap and their VSS diffusion.
- The cascode level is 6 more rows of the same plan. Its sources differ between reference and
  output, so the reference cascode sits alone in a channel row between the levels, and the slots
  of the reference hold shorted dummy units.
- Every row has a p+ tie strip under it, which keeps every N+ diffusion within 20 um of a
  substrate tie (LU.b). The VSS sources drop onto the tie on Metal1.
- Drains leave on Metal2 tracks over the rows. Metal3 straps every 11 um join the XOUT tracks of
  both levels. Between them, Metal3 patches lift each OUT track to Metal4 columns that meet in a
  collector above the array, where OUT is labelled. On the row tracks alone the tail current
  dropped 17 mV from OUT to the far cascodes at slow (extracted, before the collector), which
  cost 1.2 % of ratio at 0.3 V.
- The buses of XOUT and VSS (3 um of Metal3) run on both sides, BIAS and IREF on the left.
  The cell is 151 um by 97 um inside its guard ring.

### Hand estimates

- The pin sits at V(BIAS) + IREF·R. The three segments are
  3 × (260 × 2.0 / 0.512 + 2 × 70) = 3.47 kohm by the model's sheet and head resistance, so at
  tt the pin is 0.409 V + 0.173 V = 0.582 V. A schematic operating point at tt gave 0.583 V.
- The ratio's spread is set by the reference, whose area is 9.6 um × 0.6 um = 5.76 um2. The kit's
  mismatch gives sigma(Vt) = 3.9 mV um / 2.4 um = 1.63 mV and sigma(beta) = 0.5 % um / 2.4 um =
  0.21 %. With gm/Id = 11.9 /V at tt (operating point), the current spread is
  sqrt((11.9 × 1.63 mV)^2 + 0.21 %^2) = 1.94 %, plus 0.17 % from the length mismatch of four
  fingers. The output's 200 times larger area adds 0.14 %. That is the 2 % that we sized for,
  against a row of 2.5 %.
- The reference's W/L of 16 is that of the architecture's probe, which holds the ratio at 0.3 V
  at slow. Its length was cut from 1 um to 0.6 um to bring the area from 16 um2 down to the
  5.76 um2 that the 2 % asks for, and the output level shrinks with it. A lower W/L raises the
  overdrive instead: four fingers of 2 um by 1 um (W/L 8) lost 6.8 % of ratio at 0.3 V at slow
  in a schematic probe on the kit's models (a sizing script not kept in the repository).

### Results

The bench `benches/mirror.sp` feeds IREF from VDD at the corner's value, holds OUT at 0.3 V and
then at 1.0 V, and prints the ratio of the tail current to 200 IREF and VDD - V(IREF). The
figures are from `signoff run signoff/tile.toml` on commit 8f81b2e, on the netlist that Magic
extracted with R and C (1641 devices, 12727 resistors, 2305 fF of wiring).

| corner | ratio error at 0.3 V | ratio error at 1.0 V | VDD - V(IREF) |
|---|---|---|---|
| tt | -0.87 % | +1.50 % | 0.610 V |
| slow | -1.85 % | +1.75 % | 0.475 V |
| fast | -0.50 % | +1.41 % | 0.758 V |
| sf_hot | -1.53 % | +1.95 % | 0.515 V |
| fs_cold | -0.66 % | +1.34 % | 0.718 V |

Over 40 mismatch samples at tt the ratio's sigma over mean is 1.87 % at 0.3 V and at 1.0 V. The
project rows hold the error within 3 % at both voltages at every corner, the spread at 2.5 %, and
the headroom at 0.3 V at every corner. The unit tests read the gate sizes back from the GDS with
gdstk, and run the committed schematic netlist at tt, where the ratio lies within 3 % of the
drawn width ratio of 200 at both voltages.
