# Tile

The tile places the doubler stage and the ROM of tuning words side by side on one VDD and one
VSS, with an on-chip decoupling capacitor between them. The generator
(`etalon/blocks/tile.py`, parameters in `design/tile.toml`) places the two cells as they are
built alone, draws the rails, the decap and the tile's own guard ring, and writes the layout,
the SPICE view and the CDL view from the same parameters. The tile is 428.8 by 334.0 um.

![tile layout](figures/tile_layout.png)

## Ports

| port | direction | description |
|---|---|---|
| IN0, IN90, IN180, IN270 | input | the stage's quadrature drive, Metal5 at the lower edge |
| OUTP, OUTN | output | the stage's outputs, TopMetal2 at the upper edge, where the tank hangs |
| TUNE0 to TUNE3 | input | the bank's code, Metal2 at the upper edge |
| IREF | input | the tail mirror's reference, Metal2 at the right edge |
| WSEL0 to WSEL3, PRE_N, LATCH | input | the ROM's word selects, precharge and latch, Metal4 at the upper edge |
| Q0 to Q7 | output | the ROM's latched word, Metal4 at the upper edge |
| VDD | supply | TopMetal1 tab from the VDD band at the upper edge, left of the outputs |
| VSS | supply | the tile ring's Metal1 at the foot of the VSS trunk, lower edge |

The ROM's outputs and the stage's TUNE inputs stay separate ports, since the chip's controller
loads the chosen word into the bank. Every port is labelled in the top cell on the metal that
carries it to the edge, and the placed cells carry no label, as in the stage.

## Floorplan

The stage keeps its own coordinates. A Metal4 VSS trunk, 14 um wide, runs up the channel on its
right from the tile's lower edge to the decap strip, and VSS is labelled on it where it crosses the
tile ring. The stage's two VSS sheets, which leave the mirror over the stage's right ring, run on
into it, so the tail current returns on Metal4 alone. A stack of Via1 to Via3 at the trunk's foot
ties it to the ring. The ROM sits right of the trunk, under the VDD band, and its ring reaches the
trunk on Metal1 with a stack. Each ROM port leaves its Metal3 track by a Via3 clear of the track's
Via2 and runs up on Metal4 to the upper edge. The stage's divider feed runs up the left side from
the stage's VDD port to the band, and the ROM's feed up the right side (ROM supply).

The VDD band is TopMetal1 across the tile above the stage, 61.65 um high, and the decap row lies
under it. Each MIM's top plate is part of the band, and the bottom plates reach south onto one
Metal5 strip on VSS, which the trunk meets with a row of Via4 clear of the MIMs by MIM.i. The
tile ring encloses everything, so the ring closure check sees one closed ring around every gate,
tied to the VSS label through the foot's stack.

## Rails

The rails are checked as the stage's tail path is (design note Doubler stage, Tail path): the kit's
maximum DC current densities of the SG13G2 process specification, Section 2.15, at 105 C, and
half of them at 125 C, and for the rppd half of its own figure of Section 2.8. The generator
stops with a ValueError when one falls short. The VSS port's width is the Metal4 that the
generator reads under the label, and a tile test reads it back from the GDS.

The whole VSS current of the tile is the stage's greatest tail, 11.3 mA, both feeds at the 1 mA
that each is checked at, and IREF at its greatest, 52.5 uA: 13.35 mA, which the port and the trunk
carry.

| conductor | current | drawn | half the kit's figure |
|---|---|---|---|
| VSS port and trunk, Metal4 | 13.35 mA | 14 um | 14 mA |
| Via1, Via2 and Via3 of the trunk's foot on the ring | 13.35 mA | 348 cuts each | 69.6 mA |
| stage's VSS sheets into the trunk, Metal4 | 11.3 mA | 43.1 and 44.8 um | 87.9 mA |
| VDD band, TopMetal1 | 11.3 mA | 61.65 um | 462 mA |
| divider's feed and the ROM's feed from the band, Metal4 | 1 mA | 1 um | 1 mA |
| ROM's VDD and VSS straps, Metal4 | 1 mA | 2 um | 2 mA |
| ROM's rppd | 1 mA | 8 um | 4.8 mA |
| Via1 to Via3 on each head of the rppd | 1 mA | 68 cuts each | 13.6 mA |
| Via3 onto the ROM's VDD and VSS tracks | 1 mA | 28 and 29 cuts | 5.6 and 5.8 mA |
| Via4 from the ROM's decap to the trunk | 1 mA | 100 cuts | 20 mA |
| TopVia1 from the VDD strap to the ROM decap's sheet | 1 mA | 6 cuts | 4.2 mA |

On the chip the tank's supply tap lands on the band beside the outputs and the tail returns on
the trunk, so both rails are sized for the stage's whole current. In the coexist bench the tank
hangs on the VDD port itself, so the band carries only the divider's and the ROM's current
there. The divider draws about 0.35 mA (1.2 V over 3.4 kohm), and the ROM with its sequencer 47
uA on average at tt (Quiet twin and board ground), both under the 1 mA that each feed is checked
at.

## ROM supply

The ROM runs on a rail of its own, VDD_ROM, fed from the band through an rppd and held by a
decap under the ROM, so that its precharge and word-line charge come from beside it and reach
the band only through the filter.

- A Metal4 strap 2 um high lies over the ROM's whole VDD track, with a Via3 every 5 um clear of
  the track's Via2. The ROM draws no Metal4, and its port lines leave their tracks upward from
  above the VDD track, so the strap grows downward over the channel. A second strap over the
  ROM's VSS track runs out of the trunk on Metal4.
- The rppd, 8 um wide and 1 um long, stands right of the ROM. Its lower head stacks onto the VDD
  strap and its upper head onto the 1 um Metal4 feed from the band. By hand it is 260 ohm/sq
  times 1/8 plus 35 ohm um at each head over 8 um, 41.3 ohm (SG13G2 process specification,
  Section 2.8).
- The decap is four cap_cmim of 70 by 70 um under the ROM, 7.36 pF each by the kit's typical
  density and fringe, 29.4 pF in all. Their bottom plates share one Metal5 sheet that reaches over
  the trunk with a patch of Via4. Their top plates share a TopMetal1 sheet, from which six
  fingers 4 um wide run up over the ROM to stacks on the VDD strap, since TopMetal1 wider than 30
  um off a MIM needs slits (Slt.c.TM1).
- The filter's time constant is 41.3 ohm times 29.4 pF, about 1.2 ns. The ROM's mean current,
  about 50 uA, drops some 2 mV across the rppd.

VDD_ROM is a net of the tile's schematic, so every extraction keeps its name, and the coexist
bench probes it there. The pieces of VDD itself are named afresh in every extraction: the source
of word 1's driver was VDD__label0xt27 in a `signoff extract` of the layout of commit 57846c6 and
VDD__label0xt25 in the extraction of a `signoff sim` of the same layout.

Before, the ROM's VDD track was fed over its last 20 um through a Metal4 strip 0.4 um high,
where the rails' table gave 1 um (DR-34). To compare the two layouts at the ROM's devices, the
coexist deck was run with the pieces of VDD (or VDD_ROM) and VSS at chosen devices found in each
run's own extraction and probed (scratch runs, by a probe script that is not kept; commit
57846c6 before, the tree of commit f376d2a after):

| local rail, mVpp | tt before | tt after | fast before | fast after |
|---|---|---|---|---|
| bit 0, precharge source to sense inverter source | 26.43 | 10.55 | 34.50 | 12.93 |
| bit 7, the same | 16.60 | 10.00 | 21.65 | 12.37 |
| word 0's driver, PMOS source to NMOS source | 35.71 | 20.85 | 46.08 | 25.78 |
| ports | 6.88 | 6.39 | 9.26 | 7.13 |

The word drivers' rail keeps most of its bounce, because each driver discharges its word line
into VSS beside it; there the VSS side at fast fell from 25.1 to 16.6 mVpp against
the port's VDD. The bench's figure, VDD_ROM against the VSS port, read 11.63 mVpp at fast in the
same run, within the 10.8 to 14.6 mVpp of the probed VDD_ROM pieces at the precharge and driver
devices against the VSS port.

The nets that an extraction keeps by name do not stand in for the rail. In the run before, the
word drivers' WB and WL nets, the latch outputs and the sense outputs, read as a rail from the
words not selected or the bits held, gave 60 to 790 mVpp from their own edges, coupling and
filtering, which is why the ROM's rail is a net of its own.

## Checks

`tile` is listed in `signoff/tile.toml` with `parasitics = "rc"`, so signoff runs the kit's DRC
deck, LVS by Magic and netgen, and extraction with R and C on it. `make kit-lvs` runs the kit's
KLayout LVS deck on it from its CDL view, which carries the stage's and the ROM's subcircuits,
and `make checks` runs our ring closure check on it. The extracted tile holds 603 MOS devices, 120
MIMs, 51 rppd and 6,972 wiring resistors (`signoff extract` of the tree of commit f376d2a), about
650 more than the stage and the ROM alone. Before the ROM's supply was drawn it held 116 MIMs, 50
rppd and 7,010 resistors (`signoff extract` of commit 57846c6).

## Decap

The decap is six cap_cmim of 60 by 60 um, 5.41 pF each from the kit's typical density and fringe
(1.5 fF/um2 and 40 aF/um), 32.5 pF in all. It is sized from the settled bounce of the coexist bench, against a goal of 10 mVpp, half
of the 20 mVpp on VDD at which the specification's ripple row holds the stage.

In a hand estimate, the largest charge that the tile draws at one clock edge is the precharge of the
bitlines that the last word discharged (every word holds four 0s, so four bitlines of about 25 fF
at 1.08 V, 108 fC), the sequencer's own 104.5 fC (below), and some 40 fC for the word line, the sense inverters
and the latch, about 250 fC. Drawn faster than the package can answer, it comes off the decap,
and the supply steps by Q/C: about 15 mV at 16 pF and 7.7 mV at 32.5 pF. The step then rings with
the two pins' 2 nH near 630 MHz at 32.5 pF, with a Q of about 8 against the package's 1 ohm, so
the peak-to-peak bounce is of the order of the step.

The coexist deck at tt on the schematic tile, with the decap changed in the tile's view and
nothing else (scratch runs made before commit a82c44e with its deck less the 1 Tohm shunt of
the fixes below, one each, before the ROM had its own supply and with the other tone's former
rule of DR-33):

| decap | bounce, mVpp | spur, dBc | other tone, dBc |
|---|---|---|---|
| none | 102.9 | 65.65 | 63.01 (4.4 GHz) |
| 8.1 pF, 3 MIMs of 60 by 30 um | 18.6 | 65.59 | 63.41 (3.4 GHz) |
| 16.2 pF, 6 MIMs of 60 by 30 um | 13.4 | 65.60 | 61.51 (3.2 GHz) |
| 32.5 pF, 6 MIMs of 60 by 60 um, drawn | 9.4 | 65.60 | 64.53 (3.0 GHz) |
| 48.7 pF, 6 MIMs of 60 by 90 um | 5.4 | 65.60 | 74.48 (3.0 GHz) |

Without the decap the bounce is 103 mVpp, which by Q/C puts the cells' own VDD to VSS capacitance
near 2.4 pF. On the extracted tile at tt the bounce is 6.88 mVpp with the decap drawn and 64.8
mVpp with its six MIM devices taken out of the extracted netlist and every wire left (scratch
runs of the tree of commit a82c44e); without it the other tone rises to 67.9 dBc at 4.2 GHz and the spur
stays at 63.1 dBc. With the decap the bounce is at most 9.3 mVpp, at fast (Results).
With a decap the bounce of the schematic runs is led by the sequencer's 100 MHz harmonic nearest
the package's resonance: 2.95 mV at 800 MHz with 16.2 pF and 2.36 mV at 600 MHz with 32.5 pF.
Without it the stage's own 4.8 GHz leads (7.5 mV). The other tone moves with the resonance,
since the largest non-harmonic tone of the output sits at 2.4 GHz plus that harmonic (3.4, 3.2
and 3.0 GHz from 8.1 to 48.7 pF).

With the ROM on its own rail the ROM's precharge comes off the ROM's decap, and the schematic
tile at tt bounces 5.68 mVpp at the ports and 4.29 mVpp on VDD_ROM, with the other tone at 73.27
dBc (3.0 GHz) and the spur at 65.60 dBc (the unit test's run of the deck, tree of commit f376d2a).

## Coexist bench

`benches/coexist.sp` runs the extracted tile while the sequencer reads the four tuning words.

- Each supply pin is 1 nH and 0.5 ohm, the package model of the tile's plan (Doubler tile architecture,
  Tile and coexistence), and the supply behind them is the rows' 1.08 V. The tank inductors
  (3.2 nH, Q = 12) and IREF hang on the tile's VDD port, and the 100 ohm load sits between OUTP
  and OUTN.
- The drive is the drive bench's, each phase a delayed sine from 50 ohm, through a controlled
  source referenced to the tile's VSS port (DR-23). TUNE holds code 6, the drive code, at the
  tile's own levels: TUNE1 and TUNE2 follow the tile's VDD through controlled sources.
- The sequencer is the ROM bench's, clocked by an XSPICE d_osc at 100 MHz with a fixed control
  input (DR-24). Each output drives an inverter of kit devices (P 4 um, N 2 um, L 0.13 um) on the
  tile's VDD and VSS, so the ROM inputs' charge comes from the tile's supply.
- The sequencer's internal charge is drawn from the tile's VDD into its VSS by a behavioural
  source, as a 100 ps pulse at each clock edge (below).
- The deck writes the tile's VDD and the ROM's own rail, VDD_ROM, each against the tile's VSS
  port, on the window's grid.
- The deck settles for 50 ns (DR-27), then takes one read sequence of the four words, 160 ns or
  192 periods of 1.2 GHz, linearized at 160 ns / 16384, so every sideband of the sequence
  (multiples of 6.25 MHz) falls on a bin. The maximum step is 10 ps.

The latch closes at 70, 110, 150 and 190 ns, so all four words are read in the window, words 2,
3, 0 and 1 in that order. `etalon.measure.coexist` reads the figures from the deck's two tables.

| figure | meaning | row |
|---|---|---|
| coexist.read_errors | bits of the four words of rom read wrong, by etalon.measure.rom against netlist/rom.words | rom_read_activity, stretch, at 1.08 V |
| coexist.spur_dbc | largest bin within 100 MHz of 2.4 GHz other than the carrier, below the carrier | coexist_spur, at least 40 dBc |
| coexist.other_tone_dbc | largest bin from DC to 7.2 GHz other than the harmonics of 1.2 GHz themselves and the spur's 100 MHz either side of the carrier, below the carrier | coexist_other_tone, at least 40 dBc |
| coexist.pout_dbm | 2.4 GHz power into the 100 ohm load | recorded |
| coexist.vdd_bounce_mv | peak-to-peak of VDD against VSS at the tile's ports over the window | recorded |
| coexist.rom_bounce_mv | peak-to-peak of VDD_ROM against the VSS port over the window | recorded |

The measure also prints the offset of the spur and the frequency of the other tone, and the deck
prints the mean supply current and the mean port level. The measure fails when the largest bin
within 100 MHz of 2.4 GHz is not the carrier's, so a carrier off its bin is never read as a
clean spectrum.

### Two fixes in the deck

- KLU stopped the extracted tile at 4e-19 s with "timestep too small" at the VDD pin. The tile
  reaches the bench's ground only through the two pins' inductors, so its level floats at the
  first tiny steps. With either inductor shorted, with a 1 kohm or 1 pF from the tile's VSS to
  ground, or with ngspice's default solver, it ran. The deck sets `rshunt=1e12`, 1 Tohm from
  every node to ground, which draws nothing that shows.
- A sequencer charge drawn as `ddt()` of the clock in a B source sent the supply to -2 V at one
  clock edge with no decap, and the same charge drawn as the rectified current of a capacitor
  driven by the clock drew 20 times the charge, through the trapezoidal rule's ringing. The
  pulses are now logic, and a deck of the source alone draws 192.9 fC a clock period over 160 ns
  against the 193.0 fC set.

### Sequencer charge

The charge comes from the internal power of the kit's standard-cell Liberty, files
`sg13g2_stdcell_typ_1p20V_25C.lib`, `sg13g2_stdcell_slow_1p08V_125C.lib` and
`sg13g2_stdcell_fast_1p32V_m40C.lib` (libraries of the same names, revision 0.1.4), whose power
tables are in pJ (pF times V squared; the kit's data sheet of the typical library heads them
"Internal switching power (pJ)"). The cells that stand for the XSPICE models:

| model in the deck | instances | cell |
|---|---|---|
| d_dff, inverted output unused | APHASE1 to 3, AADVANCE, AWORD0 to 3 | sg13g2_dfrbpq_1, RESET_B high |
| d_dff, inverted output on phase0_n | APHASE0 | sg13g2_dfrbp_1, RESET_B high |
| d_inverter | ACLOCK_N | sg13g2_inv_1 |
| d_and | ASELECT0 to 3 | sg13g2_and2_1 |

Every entry is read at an input transition of 0.0966 ns, the index nearest the deck's 100 ps
edges, and the least load, 0.001 pF, with no interpolation. The flop's clock-to-Q energy is on
its Q pin (related to CLK); its CLK rise power is 0 in the states where Q switches and a table
where Q holds, and its CLK fall power depends on D and Q. At typ a rising clock costs 24.6 fJ
where Q rises, 25.6 fJ where Q falls and 10.4 fJ where Q holds; the inverter 1.5 fJ an edge and
the AND gate 7.7 and 5.5 fJ for an output rise and fall.

In one word of four clock periods, every rising edge moves one phase flop up and one down and
clocks the other two with Q held, and every edge turns the clock inverter. The advance flop,
clocked by the falling clock, rises and falls once a word, and its rise clocks the word ring, one
flop up and one down. One select rises and falls. The D pins are charged at every change of the
Q that drives them. The events of the advance flop and the word ring count on the falling edge
that causes them. In the fast library a word's events sum to 571.1 fJ on its four rising edges
(the phase flops 456.4, the advance flop's clock and D pins 89.7, the selects 16.7 and the clock
inverter 8.3) and to 674.4 fJ on its four falling ones, so a rising edge draws 571.1 fJ / 4 /
1.32 V = 108.17 fC and a falling one 127.73 fC. For each library:

| library | supply | charge a rising edge | a falling edge | at 1.08 V (Q times 1.08 V / supply) |
|---|---|---|---|---|
| sg13g2_stdcell_typ_1p20V_25C | 1.2 V | 94.95 fC | 111.79 fC | 85.46 and 100.61 fC |
| sg13g2_stdcell_slow_1p08V_125C | 1.08 V | 85.55 fC | 94.35 fC | 85.55 and 94.35 fC |
| sg13g2_stdcell_fast_1p32V_m40C | 1.32 V | 108.17 fC | 127.73 fC | 88.50 and 104.51 fC |

Every coexist run is at 1.08 V, and the deck takes the greatest, the fast library's 88.50 and
104.51 fC, at every corner. That is 193.0 fC a clock period, a mean of 19.3 uA. For APHASE0 both
of the dfrbp_1's output tables (Q and Q_N) are added, which may count its clock-to-output energy
twice; with that flop read as a dfrbpq_1 the typical charges are 80.37 and 110.99 fC. The
charge of the wires between the cells (about 52 fC a word at typ) and the clock's own net are not
in the internal power and are left out, while the ROM inputs' charge comes from the drivers above.

## Results

The coexist bench on the extracted tile at the five corners, each at the rows' 1.08 V, in scratch
runs of the tree of commit f376d2a (`signoff sim signoff/tile.toml coexist --corner
tt,slow,fast,sf_hot,fs_cold --at vdd=1.08 --samples 0`).

| corner | read errors | spur, dBc | other tone, dBc | pout, dBm | port bounce, mVpp | ROM rail bounce, mVpp | supply, mA |
|---|---|---|---|---|---|---|---|
| tt | 0 | 63.21 (+6.25 MHz) | 73.15 (75 MHz) | 0.459 | 6.39 | 9.74 | 10.31 |
| slow | 0 | 57.04 (+6.25 MHz) | 79.97 (4.9 GHz) | -0.560 | 5.87 | 7.86 | 9.80 |
| fast | 0 | 70.34 (-6.25 MHz) | 71.65 (75 MHz) | 1.007 | 7.13 | 11.63 | 10.84 |
| sf_hot | 0 | 58.50 (+6.25 MHz) | 79.25 (3.0 GHz) | -0.576 | 6.93 | 9.98 | 9.84 |
| fs_cold | 0 | 68.96 (+6.25 MHz) | 74.03 (25 MHz) | 1.078 | 6.33 | 9.49 | 10.81 |

rom_read_activity, coexist_spur and coexist_other_tone hold at every corner. The least spur is
57.0 dBc at slow and the least other tone 71.7 dBc at fast. The ROM's rail bounces 2 to 4.5 mV
more than the ports, and at most 11.6 mVpp, at fast.

The same runs on the tile before this change (commit 57846c6), read by the former and the
present other-tone rule. They are scratch runs of the coexist deck with probe lines added at its
end, which ended each run with an error after the window's table was written; the figures are
etalon.measure.coexist's on those tables.

| corner | spur, dBc | other tone, former rule, dBc | other tone, present rule, dBc | port bounce, mVpp |
|---|---|---|---|---|
| tt | 63.21 | 76.21 (3.0 GHz) | 72.30 (75 MHz) | 6.88 |
| slow | 57.00 | 80.88 (2.506 GHz) | 79.94 (4.9 GHz) | 5.86 |
| fast | 70.33 | 72.48 (3.0 GHz) | 71.92 (25 MHz) | 9.26 |
| sf_hot | 58.46 | 76.92 (3.0 GHz) | 76.92 (3.0 GHz) | 7.23 |
| fs_cold | 68.79 | 75.60 (3.0 GHz) | 74.48 (25 MHz) | 6.89 |

- The present rule finds the sequencer's low tones (25 and 75 MHz) and, at slow, the 100 MHz
  sideband of the 4.8 GHz harmonic, which the former rule left out. They stand up to 3.9 dB
  above the tones that it reported, and every corner keeps more than 30 dB over the row's 40 dBc.
- The ROM's own supply takes the port bounce at fast from 9.26 to 7.13 mVpp and lowers it by up
  to 0.56 mV at tt, sf_hot and fs_cold; slow is unchanged. The spur moves by at most 0.17 dB and
  pout by at most 0.002 dB.

Signoff extracts the tile afresh in every run, and its node pieces come out split and named
differently each time. Over three extractions of the tile before the ROM's supply (a scratch run,
and the CI runs of commits a82c44e and 8714d62) slow, sf_hot and fs_cold read the same figures
within 0.003 dB. At tt the spur read 63.18 to 63.30 dBc and the other tone 76.08 to 76.23 dBc; at
fast the spur read 70.28 to 70.32 dBc.

The 5 ps twin at tt (`make coexist-twins`, tree of commit a82c44e, on its own extraction) read a
spur of 63.12 dBc against 63.21 at 10 ps in the scratch run of the active deck and 63.18 in CI, an
other tone of 75.73 against 76.23 dBc by the former rule, pout 0.469 against 0.458 dBm, a bounce
of 6.90 against 6.88 mVpp and no read error. 10 ps holds the spur and pout within 0.1 dB; the
other tone moves by 0.5 dB at 76 dBc, 36 dB from its limit.

## Quiet twin and board ground

`make coexist-twins` runs two twins of the coexist deck at every corner, each at 1.08 V on the
extracted tile. The table is from scratch runs of the tree of commit a82c44e, before the ROM had
its own supply, read by the other tone's former rule; the twins have not run since. The quiet
twin holds the sequencer's clock low, so nothing
but the stage moves the supply; the board-ground twin returns the four drive sources to the
bench's ground, so the drive's current closes its loop through the VSS pin (DR-23).

| corner | quiet spur, dBc | quiet other tone, dBc | quiet bounce, mVpp | quiet supply, mA | board spur, dBc | board other tone, dBc | board bounce, mVpp |
|---|---|---|---|---|---|---|---|
| tt | 63.13 | 86.40 (2.506 GHz) | 1.67 | 10.26 | 63.41 | 70.86 (3.0 GHz) | 6.71 |
| slow | 57.00 | 80.77 (2.506 GHz) | 1.91 | 9.76 | 57.05 | 75.37 (3.0 GHz) | 5.69 |
| fast | 69.95 | 92.84 (2.506 GHz) | 2.00 | 10.79 | 69.57 | 68.02 (3.0 GHz) | 8.63 |
| sf_hot | 58.47 | 82.27 (2.506 GHz) | 2.05 | 9.79 | 58.52 | 71.67 (3.0 GHz) | 7.01 |
| fs_cold | 68.62 | 91.35 (2.506 GHz) | 1.69 | 10.76 | 68.31 | 71.19 (3.0 GHz) | 6.72 |

- The spur is the stage's own. With the clock held it reads within 0.4 dB of the running
  sequencer at every corner, always 6.25 MHz from the carrier, the first bin. DR-27 traced that
  bin to the carrier's own drift after start-up. It is lowest at slow and sf_hot, the two corners
  at 125 C.
- The sequencer's share is the other tone and most of the bounce. The other tone falls from 81 to
  93 dBc quiet to 72 to 81 dBc running, at 3.0 GHz, the carrier plus the package's resonance,
  and the bounce rises from 1.7 to 2.0 mVpp quiet to 5.9 to 9.3 mVpp running. The sequencer and
  the ROM draw 47 uA on average at tt (10.306 against 10.259 mA), of which the sequencer's
  internal charge is 19.3 uA.
- Returned to board ground, the stage does not oscillate at any corner. The other tone reads
  68.0 to 75.4 dBc, 3 to 5 dB under the on-chip drive, still at 3.0 GHz and 28 dB from its limit,
  and the read errors stay at 0. The schematic case of DR-23 (a steady tone near 2.92 GHz, with
  20 pF of decap) is not seen with the drawn 32.5 pF on the extracted tile, nor with 16.2 pF on
  the schematic (58.3 dBc at 3.2 GHz, in the same scratch runs as the decap table).

## Run time

A coexist run took 481 s on average (at most 499 s, from the writing of each deck to its log) in
the clean-clone `.ci/run` of commit 8714d62 pinned to six cores, 40.1 core-minutes for the five
runs. The architecture's budget gave the bench 20 core-minutes and DR-27 estimated 35, so the
bench is about twice its budget. Its length (50 ns of settling and a 160 ns window) and its 10 ps
step are the issue's, and a run of 210 ns at 10 ps on 603 devices and 7,010 resistors costs what
the stage's drive bench costs per nanosecond times about 1.3 for the ROM's equations, so no lever
is left inside the bench.

That run took 41 min 29 s of wall time (2,488.6 s, `make test` 2,485 s) and 13,063.6 s of user and
137.5 s of system time, 220.0 core-minutes, against the 150 that the architecture aims at for the
whole run. A run pinned to the other two cores was started beside it, as for the stage's
levers, and both shared the machine. Per run in it: drive 51.8 s, ripple 115.6 s, tune 13.4 s
and the ROM bench 45.7 s, against 37.5, 84.5, 10.9 and 52.4 s in the same pairing of runs of
commit bdfc338 (design note Doubler stage, Run time), so the stage's benches ran about a third
slower this time on the same netlists, beside the five coexist runs. The 2-core run had not ended
when this note was written.

The clean-clone `.ci/run` of commit a82c44e on 8 cores shared the machine with eight scratch runs
of the twins for its first 17 minutes, and took 42 min (2,517.8 s) and 241.8 core-minutes, with
548 s per coexist run.
