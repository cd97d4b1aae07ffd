# Primitives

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
