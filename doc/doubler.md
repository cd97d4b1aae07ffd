# Doubler stage

The stage doubles a 1.2 GHz quadrature drive to 2.4 GHz. Four sg13_lv_nmos of 80 um each (the
quad) take the four phases on their gates, and their drains are paired, 0 and 180 degrees on
OUTP and 90 and 270 degrees on OUTN. The fundamental cancels inside each pair, and the two pairs'
second harmonics leave in antiphase as a differential output. The quad's sources meet on SRC,
where the tail mirror sinks 200 IREF, so the average current is set by the chip's bias generator
and the conduction angle follows from the drive. The tank is the bench's inductor of 3.2 nH at
each output with a fixed MIM, the drains and the 4-bit bank between OUTP and OUTN.

The stage is laid out whole as the cell `doubler` (`etalon/blocks/doubler.py`, parameters in
`design/doubler.toml`), which places the tile's own cells and routes them, and writes the layout,
the SPICE view `netlist/doubler.spice` and the CDL view from the same parameters. signoff judges
every row of the stage on the netlist that Magic extracts from it with R and C.

## Ports

| port | direction | description |
|---|---|---|
| IN0, IN90, IN180, IN270 | input | quadrature drive, through 2 pF to each gate |
| OUTP, OUTN | output | paired drains; the tank inductor and the load attach here |
| TUNE0 to TUNE3 | input | bank code at CMOS levels, TUNE3 the MSB |
| IREF | input | 50 uA from the chip's bias generator, one gate voltage above VSS |
| VDD, VSS | supply | 1.2 V and ground |

## Circuit

| instance | cell | connection | size |
|---|---|---|---|
| XQUAD | quad | drains to OUTP/OUTN, gates G0 to G270, sources SRC | 4 x 20 fingers of 4 um, L = 0.13 um |
| XTAIL | mirror | IREF, CASCODE, OUT on SRC | ratio 200, 10 mA at 50 uA |
| XBIAS | bias | VDD, GATE, CASCODE | 1.1 and 2.3 kohm of rppd on a 2 x 4 um diode |
| XC0 to XC270 | mim_couple | IN to gate, top plate on the gate | 36.5 um square, 2.0 pF |
| XR0 to XR270 | rbias | gate to GATE | 10 kohm |
| XCSRC0, XCSRC1 | mim_couple | SRC to VSS | 4.0 pF in all |
| XCGATE0 | mim_couple | GATE to VSS | 2.0 pF |
| XCTANK | mim_tank | OUTP to OUTN | 2.0 um square, 6.3 fF |
| XBANK | capbank | OUTP, OUTN, TUNE0 to TUNE3 | 15 units of 83 fF pairs |

The coupling capacitors put their top plate on the gate, so that the bottom plate's larger
stray capacitance loads the 50 ohm drive and not the gate. The second harmonics of the two pairs
cancel at SRC, so 4 pF there is enough. The counts live in `design/doubler.toml`, and the cells
keep their sizes in their own files.

## Layout

![The doubler stage as drawn](figures/doubler_layout.png)

The picture is drawn by `make plots` (`etalon.analysis.layout_plot`, KLayout's renderer with the
kit's layer properties) from `build/gds/doubler.gds`. The cell is 244.9 um by 259.5 um inside its
guard ring. The floorplan is built about the vertical axis x = 0:

- The four coupling capacitors stand along the lower edge as two mirrored pairs, 0 and 180
  degrees inside and 90 and 270 degrees outside, with their bottom plates on IN0 to IN270 out
  over the ring. Each top plate drops to a Metal3 gate wire through a stack beyond its bottom
  plate.
- The four gate resistors and the bias cell stand in one row above them, the bias cell on the
  axis. A Metal2 bus under the row carries GATE from the bias cell to every resistor and to the
  gate decoupling capacitor.
- The quad sits on the axis above the row, mirrored so that its gates face the row and its
  drains face the tank. The 0 and 180 degree gate wires rise straight to their tracks 8 um each
  side of the axis; the 90 and 270 degree wires come in from the outer capacitors and rise 17 um
  each side.
- OUTP takes the 0 and 180 degree drain tracks through a TopMetal1 strap right of the axis and
  OUTN the 90 and 270 degree tracks left of it, each track through Via3 to TopVia1. From the
  straps two TopMetal2 lines, mirror images of equal length, run up over the tank capacitor and
  the bank to the far edge, where OUTP and OUTN are labelled. They land on the bank's TopMetal1
  spines through TopVia2 at both ends of the spines. The bank is turned by 180 degrees, so that
  its OUTP spine lies right of the axis and its TUNE lines run up to the far edge.
- The fixed tank capacitor sits on the axis between the quad and the bank. Its bottom plate
  reaches the OUTN strap on Metal5, and its top plate takes OUTP through TopVia2 and a
  TopMetal2 spur.
- The tail mirror stands right of the quad, turned so that its OUT sheets face the quad's
  source strap. Its IREF, CASCODE and VSS buses are then on the right edge, where IREF and VSS
  are labelled. CASCODE reaches the bias cell on Metal4 under the mirror.
- The two source capacitors and the gate decoupling capacitor stand in a column left of the
  bank, their top plates joined on TopMetal1 and dropped to SRC on Metal4, their bottom plates
  tied to the stage's ring.
- A p+ guard ring 2 um wide, with a contact every 2 um, closes around all of it. Every cell
  keeps its own ring inside it.

The placed cells carry no labels in the stage's layout, only the stage's own ports do, because
the kit's flat LVS would otherwise name the stage's nets after the cells' ports.

### Tail path

The kit's maximum DC current densities (SG13G2 process specification, Section 2.15) hold for
11 years at 105 C: 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5, 15 and 16 mA/um on TopMetal1
and TopMetal2, 0.4 mA a cut of Via1 to Via4, 1.4 mA a TopVia1 and 10 mA a TopVia2. The kit gives
no figure at 125 C. Black's equation with the common textbook values for aluminium (a current
exponent of 2 and 0.7 eV) gives about 1.7 times less current for the same life at 125 C, so the
conductors that the stage draws for the tail current take half of the kit's figures. The
generator stops with a ValueError when one of them falls short of the tail of
`design/mirror.toml`, 11.3 mA, and of a quarter of it, 2.825 mA, in each device.

That tail is the greatest the stage is expected to carry (DR-25). At the fast corner the
extracted stage drew 10.93 mA, about 10.65 mA of it tail once IREF and the bias divider are
taken off. The mirror's ratio has a sigma of 1.17 % over 40 samples, so its 3-sigma tail is
10.65 mA times 1.035, 11.02 mA. The crossings (ff at 125 C and 52.5 uA among them) have not run
yet, and about 2.5 % more is left for them, which gives 11.3 mA. The crossings study is to
confirm it.

| conductor | current | drawn | half the kit's figure |
|---|---|---|---|
| quad drain track, Metal3 | 2.825 mA | 2.9 um | 2.9 mA |
| Via3 and Via4 onto each drain track | 2.825 mA | 48 cuts each | 9.6 mA |
| TopVia1 onto each drain track | 2.825 mA | 12 cuts | 8.4 mA |
| TopVia2 onto each drain strap | 5.65 mA | 10 (OUTP) and 14 (OUTN) cuts | 50 and 70 mA |
| quad source strap, Metal3 and Metal4, with Metal5 over it | 11.3 mA | 3 + 3 + 5.38 um | 11.38 mA |
| Via4 from the strap to its Metal5, in five patches | 11.3 mA | 120 cuts | 24 mA |
| Via4 from that Metal5 onto the mirror's OUT sheet | 11.3 mA | 88 cuts | 17.6 mA |
| SRC bus to the mirror, Metal4 | 11.3 mA | 11.5 um | 11.5 mA |
| the mirror's VSS sheets, Metal4 | 11.3 mA | at least 11.5 um | 11.5 mA |

The quad's drain tracks were widened from 1.4 um to 2.7 um for the fast corner's tail, which
moved the tank down by 1.3 % (tune at slow, tt and fast on the extracted stage), and from 2.7 um
to 2.9 um for the greatest tail, which moved code 0 at tt down by 3.8 MHz and code 15 by 2.3 MHz
(the tune bench at tt, before and after, in Extracted VSS and run time, Levers). Code 6 stays
the nearest to 2.4 GHz at tt, so the tank MIM and the benches' code stay. The conductors inside
the mirror and the quad (the mirror's XOUT and VSS buses and tie strips, the quad's drain strips)
are checked by their own generators at the kit's 105 C figures, not at half of them. On the stage the mirror's
VSS buses carry less than their share, since Metal4 sheets take the current off them at six
patches of Via3.

### Checks

From the `.ci/run` of commit 5a84434:

| check | stage |
|---|---|
| signoff DRC (the kit's KLayout decks) | clean |
| signoff LVS (Magic and netgen) | clean |
| the kit's KLayout LVS from `netlist/doubler.cdl`, `make kit-lvs` | match, 6.0 s |
| ring closure, `python -m etalon.checks.ring build/gds/doubler.gds` | one ring around all 457 gates |

The CDL view carries the subcircuits of the placed cells, because the kit's deck reads one
file; the SPICE view holds the stage's subcircuit alone, as the benches load every cell's own
view beside it.

While the stage was drawn, the kit's flat LVS extracted no switch and no DC-path rppd of bank
bits 0, 1 and 3, and put TUNE0, TUNE1 and TUNE3 on VSS, as long as one Metal1 path joined the
stage's ring, the resistors' rings, the quad's ring and the bank's ring. Cutting any link of that
path, or the stage's ring anywhere, brought all 32 segments back, and signoff's LVS matched
either way. Without the link, signoff's LVS failed the stage, because the bank then reached VSS
only through the substrate. The bank's ring now reaches the quad's ring on Metal2, through Via1
at both ends, and both LVS runs match. The cause in the kit's deck was not found (DR-20).

## Bias

The bias cell is one rppd divider from VDD to a diode-connected sg13_lv_nmos of the quad's
finger (two fingers of 4 um, L = 0.13 um), drawn inside its own guard ring. The middle tap GATE
biases the four gates through their 10 kohm resistors, and the bottom node CASCODE holds the tail
mirror's cascode gates. The diode makes both taps follow the quad's threshold, and the divider
draws 135 to 232 uA over the corners.

| node, divider alone | tt | slow | fast | sf_hot | fs_cold |
|---|---|---|---|---|---|
| GATE | 0.995 V | 0.909 V | 1.076 V | 0.904 V | 1.082 V |
| CASCODE | 0.575 V | 0.555 V | 0.579 V | 0.539 V | 0.595 V |

These operating points of the divider alone come from a sizing probe on the kit's models that
is not kept in the repository. A second probe ran the committed stage under the drive bench's
conditions and averaged over the window:

| under drive | tt | slow |
|---|---|---|
| GATE | 1.000 V | 0.914 V |
| CASCODE | 0.588 V | 0.568 V |
| SRC | 0.625 V | 0.523 V |
| XOUT, the mirror's inner node | 0.240 V | 0.229 V |
| lowest drain voltage | 0.949 V | 0.864 V |

SRC sits about 0.38 V below GATE, so the mirror keeps 0.29 V across its output cascode at slow,
and the drain stays well above SRC. The IREF pin sits at the mirror level's gate voltage, and
the drive bench reads 0.66 V of headroom at slow against the 0.3 V that the bias generator needs
(DR-9).

The mirror's cascode gates were first biased from IREF itself through 3.5 kohm of rppd. That
version met its own bench, but in the stage the tail read 13.7 mA over the first 10 ns and 12 mA
over the drive bench's window, and settled with a time constant of about 40 ns. The cause is the
step of about 0.3 V on SRC when the drive starts. The cascode's gate-drain capacitance couples
it into the cascode gate, and from there the charge can leave only through the reference,
mirrored 200 times. With the cascode gates on the divider, the step lands on a node of a few
hundred ohms. In the second probe the supply current over the drive bench's 40 to 60 ns window
was 10.283 mA at tt and 9.715 mA at slow, against 10.292 mA and 9.724 mA over 140 to 160 ns.
DR-11 keeps the finding. The architecture's self-biased cascode was chosen for the pin's headroom, which the
divider keeps better still.

## Budget

`python -m etalon.analysis.budget` works the budget from the truncated-cosine series of
`etalon.analysis.conduction`. Each side sees half the load in parallel with the inductor's
loss, 50 ohm against Q w L = 579 ohm at 3.2 nH, so 46.0 ohm (45.0 ohm at the first 2.5 nH).
-3 dBm into 100 ohm is 158 mV peak on each side, so each pair must give 3.44 mA at 2.4 GHz.

| conduction angle | I2/I0 | quad current for -3 dBm |
|---|---|---|
| 120 degrees | 1.265 | 5.44 mA |
| 150 degrees | 0.958 | 7.18 mA |

Behind the reference paper's 75 % network (1.249 dB, `etalon.analysis.network`) the same power
would cost 8.29 mA at 150 degrees. This release drives the 100 ohm load directly, so the
network's loss is not in the benches. With the tail at 10 mA the stage has room for both.
At 2.5 nH the drive bench at tt gave +0.55 dBm at 10.07 mA of tail (commit 707f289), which the
series read as I2/I0 = 1.05, a conduction angle of about 141 degrees. At 3.2 nH it gave +0.75 dBm
(commit ac5077d); with the tail taken as 10.1 mA (10.33 mA of supply less IREF and about 0.18 mA
of divider, estimated, not read from a run) the series reads the same 141 degrees. At slow the
fixed code leaves the tank low, so a reading there holds the detuning and is not a conduction
angle.

## Tuning

The tune bench injects 1 A between OUTN and OUTP with the inductors and the load on, sweeps 1.8
to 3.2 GHz in 25 MHz steps for each code (57 points, 5 MHz until the stage was drawn), and
`etalon.measure.resonance` takes the zero-phase frequency of V(OUTP) - V(OUTN) and the
capacitance Im(Y)/w at 2.4 GHz. A unit test extracts the stage with `signoff extract`, reruns the
tune bench at tt on that netlist and fails if the drive and ripple benches' code is not the
nearest one to 2.4 GHz.

The tank was first sized on the schematic: 2.5 nH, which needs 1.76 pF per side at 2.4 GHz, and
a fixed MIM of 14.8 um square (331 fF differential). The probe with every cell extracted (below)
moved code 0 from 2.574 to 2.321 GHz at slow and code 15 from 2.309 to 2.195 GHz at fast (DR-13).
Extraction adds capacitance that the schematic does not hold: about 88 fF differential in the
bank's off state (394 fF against 306 fF at tt) and about 150 fF per side in the quad's drains
and wiring, read from a probe at tt with the quad's schematic in place of its extraction, which
put code 0 at 2.501 GHz against 2.390 GHz with every cell extracted (a one-off run, not kept).

Shrinking the fixed MIM alone cannot hold both sides. The MIM corners move the fixed MIM by 10 %
against the tank's other capacitance, which pulls code 0 down at slow and code 15 up at fast, and
the schematic's tune_bottom at fast must still pass with far less capacitance than the extracted
cells hold. An estimate from the runs in the table below, which scales the MIM's share of each
code's capacitance by 1.1 at slow and 0.9 at fast, puts a 12 um MIM at 2.5 nH at about 2.495 GHz
for the extracted code 0 at slow, but at about 2.447 GHz for the schematic's code 15 at fast, over
its limit; that size was not simulated in this issue. A larger inductance needs less capacitance
for 2.4 GHz, so the bank's span is a larger share of the tank (architecture, Doubler stage). The
stage therefore takes 3.2 nH in the drive, ripple and tune benches, a design change recorded as
DR-13 in the design review table, and a fixed MIM of 5.72 um square (50.0 fF by hand). At 3.2 nH
the tank needs 1.37 pF per side at 2.4 GHz. The bank's own rows keep their share of 1.76 pF, the
tank of the first plan, as their reference.

| netlist, commit | L | fixed MIM | code 0 at slow | code 15 at fast | centre code at tt |
|---|---|---|---|---|---|
| schematic, 3fc747c | 2.5 nH | 14.8 um | 2.574 GHz | 2.309 GHz | 7 |
| every cell extracted, 3fc747c | 2.5 nH | 14.8 um | 2.321 GHz (-3.3 %) | 2.195 GHz (-8.5 %) | 0 |
| schematic, f346c88 | 3.2 nH | 5.72 um | 2.954 GHz | 2.387 GHz (-0.55 %) | 12 |
| every cell extracted, f346c88 | 3.2 nH | 5.72 um | 2.514 GHz (+4.7 %) | 2.232 GHz (-7.0 %) | 5 |
| stage extracted, working tree before 2485e6f | 3.2 nH | 5.72 um | 2.480 GHz (+3.3 %) | 2.207 GHz (-8.1 %) | 4 |
| stage extracted, working tree before 2485e6f, 1.4 um drain tracks | 3.2 nH | 3.15 um | 2.559 GHz (+6.6 %) | 2.252 GHz (-6.2 %) | 6 |
| stage extracted, 2485e6f | 3.2 nH | 2.0 um | 2.550 GHz (+6.3 %) | 2.243 GHz (-6.5 %) | 6 |
| stage extracted, 5a84434, 2.9 um drain tracks | 3.2 nH | 2.0 um | 2.546 GHz (+6.1 %) | 2.241 GHz (-6.6 %) | 6 |

The schematic figures are from `signoff sim signoff/tile.toml tune --schematic`, the extracted
ones from the probe's tune command. On the cells extracted, code 0 at slow is 4.7 % above 2.4 GHz
against the 3 % asked for, which leaves 1.7 % for the stage's own wiring, and code 15 at fast is
7.0 % below. The schematic's code 15 at fast is 13 MHz (0.55 %) under its limit: that row is
now the tightest of the stage, and it binds only until the stage is judged on its extraction.
The drive and ripple benches first held code 12, the schematic's nearest code at tt (2.388 GHz).

The stage's own wiring moved the tank down once more: with the 5.72 um MIM the extracted stage
read code 0 at 2.480 GHz at slow and code 15 at 2.207 GHz at fast, 3.3 % and 8.1 % from 2.4 GHz.
The fixed MIM was cut to 3.15 um and then, after the drain tracks were widened for the tail
current (Layout, Tail path), to 2.0 um square, 6.32 fF by hand, which leaves 6.3 % and 6.5 % on
the two sides. The extracted stage rows come from `signoff sim signoff/tile.toml tune --corner
slow,tt,fast`; the first two ran on working trees that were not committed as such (the stage as
it stood before commit 2485e6f, with the MIM and drain tracks named), the next on commit
2485e6f, and the last from the clean-clone run of commit 5a84434, whose 2.9 um drain tracks
(Layout, Tail path) leave 6.1 % and 6.6 %. The drive and ripple benches now hold code 6, the nearest code at tt on the extracted stage (2.392 GHz; code 5 reads
2.423 GHz). The tank's own row, mim_tank, holds the hand value times the MIM corners with 2 fF
of plate wiring on top (5.69 to 8.95 fF); the mim bench read 6.81 fF at tt, 7.42 fF at slow and
6.21 fF at fast on its extraction.

On commit 2485e6f the tune bench on the extracted stage read, code by code:

| code | slow | tt | fast |
|---|---|---|---|
| 0 | 2.5500 GHz | 2.5923 GHz | 2.6405 GHz |
| 3 | 2.4359 | 2.4869 | 2.5446 |
| 6 | 2.3341 | 2.3916 | 2.4569 |
| 9 | 2.2447 | 2.3072 | 2.3784 |
| 12 | 2.1656 | 2.2318 | 2.3076 |
| 15 | 2.0946 | 2.1638 | 2.2433 |
| step_min_lsb | 0.9646 | 0.9626 | 0.9605 |

## Results

From `.ci/run` on a clean clone of commit 5a84434 (its `make test` and `signoff run
signoff/tile.toml`), on the netlist that Magic extracted from the stage with R and C, with
3.2 nH, the 2.0 um fixed MIM and code 6. The benches are `benches/drive.sp` (10 ns to settle,
then 24 periods of 1.2 GHz, 10 ps steps), `benches/ripple.sp` (40 ns, then one 10 MHz period,
20 ps steps) and `benches/tune.sp` (57 points), with `etalon.measure` taking the tones and the
resonances. Every binding row of the stage passed at the five corners and in all 40 samples,
and the run ended in SIGNOFF OPEN with only the rows of `signoff/pending` open.

| figure | tt | slow | fast | sf_hot | fs_cold | least over 40 samples | greatest | row |
|---|---|---|---|---|---|---|---|---|
| fund_rej_db | 49.33 | 49.52 | 49.15 | 49.25 | 49.39 | 41.95 | 70.29 | at least 25 |
| pout_dbm | +0.59 | -0.41 | +1.21 | -0.45 | +1.26 | +0.36 | +0.82 | at least -3 |
| idd_ma | 10.35 | 9.98 | 10.92 | 9.98 | 10.86 | 9.99 | 10.76 | at most 12 |
| spur_dbc | 56.87 | 57.49 | 56.63 | 56.95 | 56.96 | 56.58 | 57.42 | at least 40 |
| f_top_ghz | 2.588 | 2.546 | 2.636 | 2.597 | 2.581 | 2.586 | 2.591 | at least 2.4 |
| f_bottom_ghz | 2.162 | 2.093 | 2.241 | 2.170 | 2.156 | 2.160 | 2.163 | at most 2.4 |
| step_min_lsb | 0.963 | 0.965 | 0.960 | 0.963 | 0.962 | 0.959 | 0.965 | at least 0.5 |
| iref_headroom_v | 0.853 | 0.727 | 0.989 | 0.751 | 0.968 | | | at least 0.3 |
| drain_eff_pct | 9.41 | 8.59 | 9.40 | 8.51 | 9.53 | | | at least 8 (stretch) |

The worst corner of each row: fund_rejection 49.15 dB at fast (41.95 dB in the worst sample),
pout -0.45 dBm at sf_hot, supply current 10.92 mA at fast, the spur 56.63 dBc at fast,
tune_top 2.546 GHz at slow (6.1 % above 2.4 GHz), tune_bottom 2.241 GHz at fast (6.6 % below),
tune_step 0.960 LSB at fast and the IREF headroom 0.727 V at slow. The closest rows are the
supply current at fast (1.08 mA under its limit) and the output power at sf_hot (2.55 dB over).

Against the clean-clone run of commit 4543005, before the ties were thinned and the tail path
widened, no corner figure of the stage moved by more than 0.05 dB (the spur at slow by 0.049 dB,
the rest by 0.02 dB or less), 0.005 mA or 0.005 V. The tune figures fell by 3.7 to 4.1 MHz (code
0) and 2.1 to 2.5 MHz (code 15) at every corner, the wider drain tracks' capacitance. The
mirror's own ratio rows moved by +0.10 to +0.24 points (worst now +2.07 % at fast and 1.0 V,
with the wider XOUT bus) and its spread from 1.17 % to 1.20 %. The figures of single samples
moved much more (fund_rejection by up to 24 dB in one sample, pout by up to 0.33 dB, the supply
current by up to 0.55 mA), and the least rejection over the samples fell from 43.05 dB to
41.95 dB. Since no corner run moved by more than 0.01 dB in rejection, this reads as the
samples' mismatch falling on other devices once the extracted netlist's device order changed,
not as a change of the circuit. One run tested that reading: the deck of the worst sample (27)
of the clean-clone run of commit bdfc338, run again from a scratch copy of its folder, gave
41.9501 dB as signoff did, and 44.1347 dB with only the order of the stage's device lines
reversed (same netlist, same seed): each mismatch draw goes to the device in that place of the
netlist, so a sample's figures follow the order in which Magic numbers the devices.

Extraction costs the rejection about 48 dB against the schematic's 97 dB: the quad's layout and
its wiring set the floor of that row, as DR-12's probe found, and mismatch takes it down by
another 7 dB at worst. It keeps 17 dB over its limit.

In the run of commit 4e7da23 the wiring capacitance of the stage was 3287 fF in all (signoff's
figure doubler.wiring_fF). Of it, the capacitors of the extracted netlist that touch OUTP sum to
160.9 fF and those that touch OUTN to 161.5 fF, 66.0 fF of which lie between the two (summed from signoff's netlist
`build/signoff/tile/netlists/doubler.spice` of the same run). The two outputs differ by 0.4 %.

The faults in the run of commit 5a84434, on the planted copies extracted afresh:

| fault | caught by | reading |
|---|---|---|
| half_width | spec:fund_rejection | 18.29 dB at slow, 18.29 to 20.66 dB over the five corners |
| ring_gap | `python -m etalon.checks.ring build/gds/doubler.gds` | exit 1, "no closed p+ ring encloses" |
| cut_unit_cap | spec:capbank_step | 0.054 LSB at slow, 0.054 to 0.061 LSB |
| cut_unit_cap_tune | spec:tune_step | 0.053 LSB at slow, 0.053 to 0.060 LSB |

The unit tests still run the drive bench at tt on the schematic and hold the fundamental 60 dB
down in its first window (DR-2), and compare idd_ma with the branches of an operating point
within 2 %. A unit test extracts the stage and holds the benches' code to the tune bench's
nearest code at tt on that netlist.

## Run time

The whole `.ci/run` of a clean clone with an empty HOME, timed by `/usr/bin/time`, and each
bench's runs from their run folders (each timed from the writing of its deck to the last write
of its figures):

| run | cores | wall time | core-minutes | drive, per run | ripple, per run | tune, per run | ROM, per run |
|---|---|---|---|---|---|---|---|
| commit 4543005 | 8 | 41 min 32 s | 248.5 | 61.2 s | 171.7 s | 41.4 s | 57.4 s |
| commit 5a84434 | 6 (cores 2 to 7) | 41 min 46 s | 203.7 | 42.0 s | 121.5 s | 35.1 s | 51.0 s |
| commit 5a84434 | 2 (cores 0 and 1) | 108 min 25 s | 209.1 | 43.0 s | 121.9 s | 34.5 s | 56.9 s |
| commit ea2f03a | 6 (cores 2 to 7) | 34 min 57 s | 171.5 | 33.5 s | 95.4 s | 34.0 s | 47.1 s |
| commit bdfc338 | 6 (cores 2 to 7) | 28 min 22 s | 147.9 | 37.5 s | 84.5 s | 10.9 s | 52.4 s |
| commit bdfc338 | 2 (cores 0 and 1) | 77 min 0 s | 150.8 | 36.9 s | 100.9 s | 11.2 s | 41.5 s |

The run of commit 4543005 shared the machine with extraction probes, so its per-run times are
longer than a quiet run's (the issue that filed DR-28 read 41 min 37 s and 269 core-minutes, and
an earlier run 229). The run of commit 5a84434 was held to six cores by taskset
while the 2-core run of the same commit ran on the other two, so its wall time is that of six
cores. Its core-minutes are user and system time together. The 2-core run held `.ci/run` to
cores 0 and 1 by taskset, as a machine of the guaranteed size would; it passed with the same
verdict in 108 min 25 s, of which `signoff run`'s spec check took 98 min. That misses the
specification's 60 minutes, and it is 11.6 minutes short of the 120 after which a submission is
not taken at all. The coexist bench's 20 core-minutes would add about 10 minutes of wall time on
2 cores.

| step, commit 5a84434 | minutes | budget, core-minutes |
|---|---|---|
| unit tests (4 min 10 s on one core), own checks and the kit's LVS (1.21) | about 6 | 12 |
| drive, 45 runs on the extracted stage | 31.5 | |
| ripple, 45 runs | 91.1 | |
| tune, 45 runs | 26.3 | |
| the three stage benches | 148.9 | 70 |
| ROM read pattern test, 45 runs | 38.2 | 18 |
| the primitives' own benches | 1.8 | 12 |
| faults: half_width's drive and cut_unit_cap_tune's tune at five corners, cut_unit_cap's bank | 12.7 | 14 |
| whole run, user and system time | 203.7 | 150 |

A bench's minutes are the wall times of its runs summed. With six runs beside each other a run's
wall time is somewhat longer than its CPU time, so the rows add up to a little more than the
whole run's core-minutes, and the install, build, DRC, LVS and extraction are within that
excess.

The run of commit ea2f03a (the same stage as 5a84434; only a current check's figure changed)
was held to cores 2 to 7 by taskset, as that of 5a84434 was. Commit bdfc338 takes the tune
bench's single netlist read and runs the unit tests, our checks and the kit's LVS beside signoff
(Extracted VSS and run time, Levers). Its two runs were started together, one held to cores 0
and 1 and the other to cores 2 to 7, from two clean clones; both passed with the same verdict,
and every figure of the two agrees within 0.0002 (in its row's unit), and with the run of commit
ea2f03a within 0.00004; no tune figure moved by more than 0.000001. The 2-core run took
77 min 0 s, of which `signoff run`'s spec check took 73 min, 43 minutes short of the 120 and
still 17 over the specification's 60:

| step, commit bdfc338, 2 cores | minutes | budget, core-minutes |
|---|---|---|
| unit tests (4 min 13 s on one core), own checks and the kit's LVS (0.90), beside signoff | about 5.5 | 12 |
| drive, 45 runs on the extracted stage | 27.7 | |
| ripple, 45 runs | 75.7 | |
| tune, 45 runs | 8.4 | |
| the three stage benches | 111.8 | 70 |
| ROM read pattern test, 45 runs | 31.1 | 18 |
| the primitives' own benches | 1.3 | 12 |
| faults: half_width's drive and cut_unit_cap_tune's tune at five corners, cut_unit_cap's bank | 7.4 | 14 |
| whole run, user and system time | 150.8 | 150 |

On 2 cores the run's wall time less half its core-minutes, the time a core stood idle, fell from
3.9 minutes (5a84434) to 1.6 minutes with the tests beside signoff; the rest of the 31 minutes
saved is the tune bench and the two runs' own spread.

The architecture's budget is 150 core-minutes for the whole run, with the coexist bench's 20
still to come. The runs of commit bdfc338 are at it, 147.9 and 150.8 core-minutes, without the
coexist bench; the three stage benches still take 112 against their 70, and the ROM bench 31 to
39 against its 18. Where the stage benches stand against halving their cost:

- Best reached, per run at tt on the probe, against commit 4543005: drive -33 %, ripple -26 %,
  tune about -66 % (Extracted VSS and run time, Levers). The aim was -50 % for each.
- Three levers were tried for the rest of drive and ripple: the ripple bench's initial state
  (fails its 0.1 dB), a two-stage mirror (holds the ratio rows on the schematic by 0.23 % at
  best, so not drawn) and fewer instances in the bank, the quad and the mirror's cascode
  (refused by the drawn cells' slot and by the current limits of their conductors). Each is
  written up under Levers.
- Why: after the leaner VSS a drive run goes mostly to the PSP instances, about 0.2 % of a run
  each, and more than half of them are the mirror's 253. A single-stage mirror of 200 needs its
  201 matched fingers, and a two-stage one on this kit at 1.08 V leaves no margin on its ratio,
  so the instance count stays until the mirror's ratio rows or its structure are taken up again
  in the design review.
- The coexist bench's five runs are budgeted at 20 core-minutes, and the architecture's own
  estimate of a run (6 to 7 minutes) gives about 35. On 2 cores either adds 10 to 18 minutes to
  the 77 of commit bdfc338, which leaves the run well inside the 120 and still over the 60.

## Extracted VSS and run time

Half of every extracted stage run went into the VSS wiring (DR-28). The kit's Magic technology
gives pwell a sheet resistance of 3 kohm per square, and Magic's GDS reader makes pwell out of
every Activ shape grown by 0.55 um, so every substrate tie and every contact on it joins a
resistive substrate sheet to the VSS metal. In the netlist that signoff writes from Magic's
network, each net keeps its device terminals, its ports and a few of Magic's inner nodes, and
the resistors run between many pairs of them: on the first drawing each of the quad's 82 body
terminals had a resistor to a node of each of the bank's 17 slot rails (read from Magic's
`flat.res.ext` and signoff's netlist of the stage). Every tie of the tile (the cells' rings, the
bank's rails and the mirror's tie strips) had a contact every 0.34 um, the least pitch, and the
stage's own ring one every 2 um.

The ties carry no current of their own, so they now take a contact every 5 um
(`guard_ring.TIE_PITCH`). The stage's ring keeps its 2 um. Extracted by `signoff extract
signoff/tile.toml` (before from the clean-clone run of commit 4543005, after on commit 5a84434):

| cell | VSS resistors, before | after | other nets, before | after | largest other nets, after |
|---|---|---|---|---|---|
| doubler | 6,595 | 2,049 | 2,932 | 2,910 | the mirror's XOUT 992, SRC 958, bank node B3 203 |
| mirror | 1,170 | 1,142 | 1,426 | 1,426 | XOUT 832, OUT 571, IREF 19 |
| capbank | 758 | 602 | 530 | 530 | B3 158, A3 126, A2 52 |
| quad | 262 | 138 | 424 | 424 | SRC 275, each drain and gate 17 to 19 |
| rom (and each ROM cell) | 785 | 710 | 633 | 633 | VDD 157, LATCH and its complement 39 each |

Every other net kept its count, but for two in the stage: the mirror's XOUT went from 1,016 to
992 with the wider XOUT bus of the tail path, and OUTP from 112 to 114. The rppd segments' inner
nodes are named after their place and were renamed where the stage moved; each holds one
resistor before and after. The device counts did not change (457 PSP instances, 110 cap_cmim
and 50 rppd in the stage), and the stage's wiring capacitors went from 1,332 to 1,324.

The count does not fall steadily with the pitch. Trial builds with the pitch of every tie
changed, each extracted by `signoff extract` (not kept), gave these VSS counts for the stage:

| tie pitch | 0.34 um | 1 um | 2 um | 3 um | 3.5 um | 4 um | 4.5 um | 5 um | 5.5 um | 6 um | 8 um |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 2.7 um drain tracks (commit 4543005) | 6,595 | 2,345 | 5,282 | 4,454 | | 2,114 | | | | 3,168 | 2,817 |
| 2.9 um drain tracks (this drawing) | 6,228 | | | 4,603 | 4,294 | 2,091 | 3,596 | 2,049 | 2,892 | 3,298 | |

The counts fall into two levels. At the higher one the bank's rails stay separate nodes of the
reduced network, each with a resistor to most of the quad's body terminals; at the lower one they
do not. Which level a drawing lands on depends on where the contacts fall on the rails and rings,
and was not predicted from the layout. 5 um lands on the lower level for this drawing, but a
later change of the stage's layout can move it back, so the VSS count is read again whenever the
stage is redrawn.

### Levers

Each lever was timed with the probe (`benches/probes/extracted_stage.py`) at tt, one ngspice
thread, KLU, with the runs to be compared started side by side so that they shared the machine
alike. The times are the ngspice process's CPU time; the probe's ripple ran at 10 ps.

| lever | drive | ripple | tune | figures at tt |
|---|---|---|---|---|
| none, commit 4543005 | 44.7 s | 269.2 s | 40.4 s | pout 0.5884 dBm, fund_rej 49.326 dB, idd 10.356 mA, spur 56.883 dBc, code 0 2.5923 GHz, code 15 2.1638 GHz |
| ties every 5 um, with the tail path for 11.3 mA (commit 5a84434) | 30.0 s (-33 %) | 200.3 s (-26 %) | 34.8 s (-14 %) | pout 0.5865 dBm, fund_rej 49.333 dB, idd 10.353 mA, spur 56.904 dBc, code 0 2.5885 GHz, code 15 2.1615 GHz |

Every drive and ripple figure stays within 0.05 dB and 0.05 mA. The tune bench moved code 0 by
3.8 MHz and code 15 by 2.3 MHz, more than 1 MHz: that is the wider drain tracks of the tail path,
which add capacitance on OUTP and OUTN, and code 6 stays the nearest to 2.4 GHz. The figures at
slow and at every other corner are compared between the two clean-clone runs in Results,
above.

- Mirror with fewer instances. The stage schematic with every cell extracted (the probe
  without `--stage`, cells of commit 5a84434) ran drive in 44.6 s, and in 21.5 s with the
  mirror's six-instance schematic in place of its extraction (253 PSP instances and 2,568
  resistors): the mirror is about half of a drive run. A single-stage mirror of 200 at one finger
  width needs 201 matched fingers, which the present one has, so only a two-stage mirror can
  take this. The first schematic probe of one, reported here before as reading -8.7 % to
  +4.5 %, had a fault of its own deck: a text substitution of the corner's supply renamed the
  PMOS pair's source port and left their body on a floating node, so those figures are
  withdrawn. The probe was run again on a deck written whole by a script (in a scratch folder,
  not kept), at the five corners with the mirror bench's conditions (the stage's bias cell, IREF
  from VDD, OUT held at 0.3 V and 1.0 V):
  - first stage 1 to 5, of the present 16 um by 1 um fingers, its reference cascode 30 um as
    today, its output cascodes 5 fingers at L = 0.4 um, all from CASCODE;
  - a PMOS pair of 1 to 1, each 10 fingers of 100 um by 4 um (smaller pairs, 10 fingers of
    20 um by 1 um, gave up to 3.6 % in the pair alone);
  - second stage 1 to 40, of fingers of 80 um by 1 um at today's current density, its reference
    cascode 150 um, its output cascode today's 40 fingers of 90 um.

  It would hold 12 instances in the first stage with its cascodes, 20 in the PMOS pair and 82 in
  the second stage, about 115 with dummies in place of 253, and its middle branches draw
  2 x 5 IREF, 0.53 mA at fast, which takes the fast corner's supply current from 10.92 mA to
  about 11.45 mA against the 12 mA row. Its ratio error, with
  its three parts (first stage, PMOS pair, second stage) read from zero-volt sources in the
  branches:

  | corner | 0.3 V | 1.0 V | first stage | PMOS pair | first stage's output cascodes of 20 um: 0.3 V | 1.0 V |
  |---|---|---|---|---|---|---|
  | tt | +0.03 % | +2.51 % | +0.71 % | +0.41 % | -1.41 % | +1.05 % |
  | slow | -0.82 % | +2.07 % | +0.36 % | +0.14 % | -2.41 % | +0.44 % |
  | fast | +1.60 % | +4.18 % | +1.26 % | +0.84 % | +0.21 % | +2.77 % |
  | sf_hot | +1.03 % | +4.05 % | +1.24 % | +0.34 % | -0.53 % | +2.45 % |
  | fs_cold | +0.03 % | +2.49 % | +0.77 % | +0.59 % | -1.34 % | +1.06 % |

  The present single-stage mirror reads -1.57 % to +1.86 % on the same probe and -1.66 % to
  +2.07 % extracted (the last run of `signoff run`). The second stage brings the same spread
  between OUT at 0.3 V and 1.0 V, about 2.5 %, and the first stage and the PMOS pair add 0.5 %
  to 2.1 % that grows with the supply: the PMOS pair's drains differ by PD less N, 0.08 V at
  slow and 0.37 V at fast (the diode's drain sits at VDD less its Vsg, the other at the second
  reference's gate, about 0.3 V), and the first stage's cascodes see their drain, PD, move with
  it. Narrower output cascodes in the first stage centre the window (the last two columns,
  -2.41 % to +2.77 %), but leave 0.23 % of margin on the schematic, while extraction moved the present
  mirror's figures by up to 0.2 %. A cascode on the PMOS pair would hold their drains alike, but
  two PMOS gate voltages and the first stage's cascode do not fit in 1.08 V (a PMOS cascode with
  its gate on VSS sat at 0.84 V at slow, above the diode's drain, and took the pair to -2.3 %);
  an uncascoded first stage read +1.4 % to +17.8 %, since its reference's drain sits at its gate,
  about 0.3 V, and the output's at PD. A longer PMOS pair (L = 8 um) halves the pair's part but
  lowers PD to 0.32 V at slow, where the first stage's cascode runs out of room (-1.69 % at
  0.3 V there); keeping PD would take twice its width, about 32,000 um2 of gate by hand. The
  two-stage mirror is not drawn: on this kit at 1.08 V it holds the ratio rows only by a few
  tenths of a percent.
- Instances and wiring of the extracted stage. To tell what the rest of a run costs, the
  extracted stage of the last `signoff run` (commit ea2f03a) was edited in a scratch folder for
  timing alone (not kept), and drive at tt was run on the edited netlists with the probe's
  `--stage`, one ngspice thread each. The first two rows below ran side by side with the
  unedited netlist, five and two runs at once; the third ran on cores of its own (`taskset`)
  just before or after the unedited netlist on the same core, while a 2-core run of `.ci/run`
  held cores 0 and 1:

  | netlist | PSP instances | resistors | drive, CPU time |
  |---|---|---|---|
  | as extracted | 457 | 5,009 | 33.3 to 38.8 s in six runs |
  | three of every four mirror output fingers, cascode fingers and dummies taken out, the others widened | 269 | 5,009 | 21.7 s (34.2 s as extracted, side by side) |
  | half of the bank's switch fingers, of the quad's fingers and of the mirror's cascode fingers taken out, the others widened | 337 | 5,009 | 24.6 and 25.4 s (38.0 and 33.3 s as extracted, on the same core) |
  | the mirror's XOUT, SRC and VSS each joined into one node | 457 | 1,042 | 28.3 s (38.8 s as extracted, side by side) |

  Each edited netlist keeps its wiring or its devices, and every run took 3,011 time points and
  9,057 to 9,195 iterations against the unedited 9,170, so the times compare the cost of what
  was taken out. The widened fingers carry more per um than the narrow ones (DR-15), so the
  second row drew 15.1 mA of supply against 10.35 mA; these netlists measure time only. Taking
  out 188 of the 457 instances saved about 37 % of a drive run and 120 of them about 27 %, some
  0.2 % of a run per instance, and joining the three nets saved 27 %. The other instance levers are closed by the drawn cells: the quad at 10 fingers of
  8 um would put 0.57 mA on each drain strip over the row, over half the kit's figure that the
  tail path keeps for 125 C (0.39 mA); the bank's switch slot of 22.4 um between the TUNE lines
  holds no finger of 19.6 um (six fingers) or 29.4 um (four), which the generator refuses; the
  mirror's cascode at 20 fingers of 180 um puts 1.13 mA on each 0.3 um Metal2 column, over its
  0.6 mA, which the generator refuses. The drive times of this table carry the noise of a shared
  machine: the same netlist ran in 33.3 s and 38.8 s.
- Initial state of the slow bias nodes for ripple. Under drive at tt the extracted stage sits at
  GATE 0.995 V, CASCODE 0.592 V, SRC 0.611 V and IREF 0.347 V (mean over 40 to 60 ns), while
  its DC point without drive has SRC at 0.345 V. With those four nodes set by `.ic`, ripple at
  20 ps read a spur of 56.726 dBc after 10 ns of settling and 56.548 dBc after 20 ns, against
  56.867 dBc for the committed 40 ns without it, in 92 s against 112 s of CPU time. Neither
  holds 0.1 dB, so the bench keeps its 40 ns and no initial state. These decks were run outside
  the probe in a scratch folder, timed by `/usr/bin/time`, and are not kept.
- Tune bench, one netlist read. The tune bench set each code with `alterparam` and `reset`, and
  `reset` reads the whole deck again: on the extracted stage 1.4 s of netlist parsing and
  expansion for each of the 16 codes. Each code's operating point then took Newton's 100
  iterations without converging and went on to gmin stepping. The bench now sets the TUNE
  sources with `alter` (their DC at 0 or at the VDD source's own value) and takes `option
  noopiter`, which goes to gmin stepping at once. Plain Newton from the previous code's solution
  did not converge in 400 iterations either, so the warm start alone took 3,700 iterations in
  all and 17.5 s. On the extracted stage of commit ea2f03a with the probe's `tune --stage`, the
  committed deck and the new one side by side on cores of their own:

  | corner | before | after |
  |---|---|---|
  | slow | 27.6 s | 10.7 s |
  | tt | 27.4 s | 10.9 s |
  | fast | 23.2 s | 7.4 s |
  | sf_hot | 28.4 s | 10.7 s |
  | fs_cold | 25.1 s | 10.6 s |

  Every figure of the five corners and every code's resonance read the same, and the written
  impedance tables of the two decks differ by at most 2 nohm (at slow; at the other four
  corners not at all).
  With the tie pitch of commit 5a84434 (-14 % against commit 4543005) the tune bench is about a
  third of what it cost on 4543005.
- Unit tests and the kit's LVS beside signoff. Taken in commit 6bc50e2: `make test` starts the
  unit tests, our own checks and `make kit-lvs` in the background with their output in
  `build/logs/own.log`, runs `make signoff` in the foreground, and prints the log when both have
  ended; it fails when either fails. The stage's unit test now extracts into its own folder
  under pytest's temporary folder, away from `build/signoff/tile`, which `signoff run` empties.
  In the 2-core run of commit 5a84434 those steps took 4 min 7 s (pytest) and 69 s (the kit's
  LVS) on one core while the other waited. Its time on 2 cores is in Run time.

## Benches on the extracted stage

The drive, ripple and tune benches keep their meaning on the extracted stage; what changed is
their length, step and sweep, each from a comparison on the extracted stage itself. The probe's
commands below take `--stage`, which runs them on `build/extracted/doubler.spice` (from
`signoff extract signoff/tile.toml doubler`, checked to be newer than the stage's layout and to
hold the schematic's ports) in place of the schematic with extracted cells; `make probe-stage`
runs them all. Every figure here is from those commands at tt on commit 8c7dcd1, one ngspice
thread each, KLU, with four or five runs beside each other.

| bench | before | now | comparison on the extracted stage |
|---|---|---|---|
| drive | 40 ns settling, 5 ps | 10 ns settling, 10 ps | pout 0.017 dB against the window 40 ns later; 5 ps against 10 ps 0.011 dB in pout and 0.018 dB in fund_rej |
| ripple | 40 ns settling, 5 ps | 40 ns settling, 20 ps | 5 ps against 20 ps 0.045 dB in the spur; no settling up to 80 ns holds 0.05 dB |
| tune | 281 points | 57 points | worst code 17 kHz against 281 points |

Settling of drive. pout over the 20 ns window from 10, 20, 30 and 40 ns read 0.5883, 0.5800,
0.5762 and 0.5733 dBm, and 40 ns later 0.5709, 0.5690, 0.5675 and 0.5663 dBm, so every settling
holds 0.05 dB and the bench takes 10 ns. fund_rej_db moved 0.23 dB and drain_eff_pct 0.004
points from 10 ns to the later window.

Settling of ripple. The spur over the 100 ns window (one 10 MHz period) from 10, 20, 30, 40, 60
and 80 ns read 54.30, 55.24, 56.12, 56.85, 57.05 and 56.38 dBc, and 40 ns later 57.17, 57.05,
56.64, 56.38, 56.14 and 56.28 dBc: none holds 0.05 dB. After 30 ns the spur wanders between 56.1
and 57.2 dBc without settling further. The tail's reference node is a likely cause, by hand: the
mirror level's 201 gates of 16 um by 1 um hold some 25 pF on IREF, driven through 1/gm of the
reference, about 1.6 kohm at 50 uA, so about 40 ns, and the tail current that follows it moves the
carrier, whose drift leaks into the bins beside it. No run has separated the two. The bench keeps
its 40 ns; the spur stands about 16 dB above its limit of 40 dBc, so a wander of 1 dB does not
decide the row, but the 0.05 dB test is not met and stays a miss of this stage.

5 ps as the second simulation. Drive at 5 ps read pout 0.5990 dBm and fund_rej 49.344 dB against
0.5883 dBm and 49.326 dB at 10 ps; ripple at 5 ps read the spur at 56.892 dBc against 56.847 dBc
at 20 ps. All three are within 0.05 dB; the spur by the least margin.

| bench at tt | run | CPU time |
|---|---|---|
| drive, 30 ns at 10 ps | `step drive --steps 10p 5p` | 50.2 s (90.5 s at 5 ps) |
| ripple, 140 ns at 20 ps | `step ripple --steps 20p 5p` | 130.0 s (388.4 s at 5 ps) |
| tune, 57 points | `time --benches tune` | 35.1 s |
| drive, 100 ns at 10 ps, for the settling | `settle drive` | 157.1 s |

The extracted stage of the `.ci/run` of commit 4e7da23 held 457 PSP instances, 110 cap_cmim,
50 rppd, 9,527 wiring resistors and 1,332 capacitors, 6,595 of the resistors on VSS. The cause
and the leaner drawing are in Extracted VSS and run time, above.

## Probe with every cell extracted

Before the stage was drawn, its benches ran on the stage schematic with each cell's extracted
netlist in place of its schematic. `benches/probes/extracted_stage.py` takes the subcircuit
`doubler` from `netlist/doubler.spice` and every cell that it places from `build/extracted/`,
where `signoff extract signoff/tile.toml CELL` writes each cell flat with the schematic's port
order. The probe stops when a cell has no extraction, when an extraction is older than the
cell's layout, when it is not one closed flat subcircuit of that cell, or when its ports are in
another order than the schematic's.

The committed decks of drive, ripple and tune run under a header that loads the kit's corner
models as signoff does. The corner's supply, temperature and IREF are read from the locked
limits file. The header adds `.options klu`, and a run fails unless ngspice reports KLU as its
only solver. Transients take the maximum step given on the command line (10 ps unless told)
in place of the deck's own, and every run uses one ngspice thread. Each run has its own folder under `build/probes/` with its deck, cells,
log, waveforms and `record.json`, which holds the commit, the times and the figures. The figures
come from `etalon.measure` on the written tables, except idd_ma and iref_headroom_v, which the
drive deck prints.

| target | runs |
|---|---|
| `make probe-extracted` | extraction of the stage's cells, the tune bench at slow, tt and fast, then drive, ripple and tune at tt, each timed |
| `make probe-levers` | the budget levers of DR-16 at tt, listed below |

Neither target is part of `make test`. The time table gives each run's wall time, ngspice's own
elapsed time (from `rusage all`, added at the end of the control section) and the CPU time of
the ngspice process. The machine is shared, so the CPU time is the figure to compare.

The levers are run as follows:
- Settling: drive once to 100 ns and ripple once to 180 ns, then the figures over windows of the
  deck's own length (20 ns and 100 ns) that start at 10, 20, 30 and 40 ns, each against the
  window 40 ns later. The shortest settling is the first from which every longer one holds pout
  (drive) or spur (ripple) within 0.05 dB.
- Step: ripple at 20 ps against 10 ps, with the spur within 0.1 dB.
- Tune points: 141, 71, 57 and 29 points against the deck's 281, with the change of f_top,
  f_bottom, the worst code and step_min_lsb. A count must keep 2.4 GHz on a point.

A single run can be started by hand, for example a short drive to check the set-up:

    build/venv/bin/python benches/probes/extracted_stage.py time --benches drive --start 0 --stop 5n

### Cells in the probe

`signoff extract signoff/tile.toml` on commit f346c88 (the cells are the same on 831623a):

| cell | PSP instances | rppd | cap_cmim | wire R | wire C |
|---|---|---|---|---|---|
| quad | 82 | 0 | 0 | 702 | 180 |
| mirror | 253 | 0 | 0 | 2596 | 43 |
| bias | 2 | 2 | 0 | 30 | 23 |
| rbias (4 in the stage) | 0 | 4 | 0 | 19 | 27 |
| mim_couple (7 in the stage) | 0 | 0 | 1 | 3 | 3 |
| mim_tank | 0 | 0 | 1 | 3 | 3 |
| capbank | 120 | 32 | 102 | 1320 | 894 |

The stage places 457 PSP instances in all, against 2142 in the probe that found DR-12.

### Tune with every cell extracted

`make probe-extracted`'s tune command on commit f346c88 (the tree differed from it only in
`doc/primitives.md` and `signoff/pending`), 281 points, 3.2 nH and the 5.72 um fixed MIM:

| code | slow | tt | fast |
|---|---|---|---|
| 0 | 2.5137 GHz | 2.5648 GHz | 2.6223 GHz |
| 1 | 2.4758 | 2.5295 | 2.5900 |
| 2 | 2.4379 | 2.4941 | 2.5575 |
| 3 | 2.4042 | 2.4626 | 2.5284 |
| 4 | 2.3701 | 2.4304 | 2.4986 |
| 5 | 2.3381 | 2.4003 | 2.4706 |
| 6 | 2.3061 | 2.3699 | 2.4423 |
| 7 | 2.2774 | 2.3427 | 2.4169 |
| 8 | 2.2471 | 2.3138 | 2.3897 |
| 9 | 2.2198 | 2.2877 | 2.3651 |
| 10 | 2.1931 | 2.2621 | 2.3410 |
| 11 | 2.1683 | 2.2384 | 2.3186 |
| 12 | 2.1431 | 2.2141 | 2.2955 |
| 13 | 2.1193 | 2.1911 | 2.2737 |
| 14 | 2.0959 | 2.1686 | 2.2521 |
| 15 | 2.0743 | 2.1477 | 2.2322 |
| step_min_lsb | 0.9636 | 0.9615 | 0.9593 |

Code 0 at slow is 4.7 % above 2.4 GHz and code 15 at fast 7.0 % below it, against 3 % asked
for on each side. The same command with the first tank (2.5 nH, 14.8 um) on commit 3fc747c read
2.3214 GHz and 2.1951 GHz there.

### Bench times with every cell extracted

At tt, one ngspice thread each, 10 ps maximum step, KLU. The drive bench ran with the stage on
code 12, which detunes the extracted tank (code 5 is nearest there); the time does not depend on
the code. CPU time of the ngspice process; the machine ran two or three other probes beside each.

| bench | as committed | runs, commit | CPU time per run | architecture's aim |
|---|---|---|---|---|
| drive | 60 ns, 40 ns settling | 3fc747c, f346c88 | 84.7 s, 77.0 s | 60 s |
| ripple | 140 ns, 40 ns settling | 3fc747c, f346c88, 831623a | 159.2 s, 186.3 s, 200.0 s | 150 s |
| tune | 281 points | 3fc747c, f346c88, 831623a | 35.3 to 39.5 s, 36.6 to 45.7 s, 39.9 to 46.8 s | 30 s |

Every bench is over its aim: drive by 28 to 41 %, ripple by 6 to 33 %, tune by 22 to 56 %. The
figures of those runs at tt were fund_rej_db 48.74 dB, pout_dbm +0.52 dBm, idd_ma 10.33 mA and
iref_headroom_v 0.853 V (drive, f346c88), spur_dbc 57.02 dBc (ripple) and step_min_lsb 0.9615.
Extraction costs the rejection about 50 dB against the schematic's 98 dB, as DR-12's probe found:
the quad's own layout now sets the floor of that row.

### Levers

`make probe-levers`' commands at tt on commit 831623a:

- Drive settling. pout over 20 ns windows from 10, 20, 30 and 40 ns read 0.5331, 0.5263, 0.5223
  and 0.5192 dBm, and 40 ns later 0.5166, 0.5146, 0.5129 and 0.5116 dBm: every settling holds
  0.05 dB (0.016 dB at 10 ns). From 10 ns, fund_rej_db moves 0.18 dB and drain_eff_pct 0.003
  points against the later window. A run of 30 ns (10 ns settling, then the 20 ns window) took
  40.1 s and read idd_ma 10.358 mA against 10.329 mA at 40 ns.
- Ripple settling. The spur over 100 ns windows from 10, 20, 30 and 40 ns read 54.32, 55.30,
  56.28 and 57.02 dBc, and 40 ns later 57.24, 57.01, 56.57 and 56.26 dBc. No settling up to 40 ns
  holds 0.05 dB; at the committed 40 ns the spur moves 0.76 dB over the next 40 ns. The window
  holds one period of the 10 MHz ripple, so the sidebands fall on the bins next to the carrier,
  and any slow drift of the carrier's amplitude leaks into them: a spur near 57 dBc is a
  modulation of 0.14 %, and the gates' 10 kohm and 2 pF settle with 20 ns. That is reasoning;
  no run has separated the drift from the ripple's own sidebands. The row's limit is
  40 dBc, 16 dB away, so the figure's movement does not endanger it, but the 0.05 dB test of the
  next issue cannot be met by settling alone.
- Ripple step. At 20 ps the spur read 57.001 dBc against 57.017 dBc at 10 ps (0.015 dB, inside
  0.1 dB), in 110.4 s against 200.0 s of the same pair of runs. The carrier moved 0.056 dB.
- Tune points. Against 281 points (5 MHz), 141, 71, 57 and 29 points moved the worst code by
  3, 11, 17 and 65 kHz and step_min_lsb by less than 0.0001. Their runs took 48.5, 40.6, 31.2 and
  30.9 s against 46.8 s for 281 points: the sweep is not the main cost under 57 points. At 57
  points (25 MHz) the tune command read the same table at slow and fast to 0.1 MHz, in 30.4 s
  and 26.7 s.

The stage takes 10 ns of settling for drive (30 ns runs), 20 ps for ripple with its 40 ns of
settling kept, and 57 points for tune. Each comparison was repeated on the extracted stage
before a bench was changed (Benches on the extracted stage, above).

### Budget

From the times above, the worst run seen of each bench, 45 runs of each (five corners and 40
samples) and 20 % of margin for the stage's own wiring and for the corners that were not timed:

| bench | per run, as committed | 45 runs with 20 % | per run, with the lever | 45 runs with 20 % |
|---|---|---|---|---|
| drive | 84.7 s | 76.2 core-minutes | 40.1 s | 36.1 core-minutes |
| ripple | 200.0 s | 180.0 core-minutes | 110.4 s | 99.4 core-minutes |
| tune | 46.8 s | 42.1 core-minutes | 31.2 s | 28.1 core-minutes |
| the three | | 298.3 core-minutes | | 163.6 core-minutes |

As committed, the three benches would take 298 core-minutes against the 190 of the
architecture's table; with the levers they take 164. With the rest of the run of commit ac5077d
(6.5 core-minutes, 7.8 with 20 %), the stage's faults at five corners each (7.1), one 5 ps drive
run (about 2) and the ROM and coexist benches at the architecture's 30 (not measured), the whole
run came to about 210 core-minutes. The run with the extracted stage is under Run time above.
