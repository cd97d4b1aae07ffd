# ROM

The ROM holds the tile's tuning codes: 4 words of 8 bits, each word a 4-bit code in bits 3 to 0
and its complement in bits 7 to 4, so that every bitline reads both values across the words. A
bit cell is one sg13_lv_nmos with its gate on the word line and its source on VSS. A Via1 from
its drain to the Metal2 bitline stores a 0, and a missing via stores a 1. The generator
(`etalon/blocks/rom.py`, parameters in `design/rom.toml`) draws the array and its read path and
writes the layout, the SPICE view and the CDL view from the same parameters. The same generator
builds `rom` (the tuning words) and the pattern cells of the read test, each its own cell:

| cell | words 0 to 3 |
|---|---|
| rom | codes 6, 5, 7 and 9: 1001 0110, 1010 0101, 1000 0111, 0110 1001 |
| rom_zeros | 0000 0000 in every word, a via on every bit |
| rom_ones | 1111 1111 in every word, no via |
| rom_checker | 0101 0101, 1010 1010, 0101 0101, 1010 1010 |
| rom_checker_inverse | 1010 1010, 0101 0101, 1010 1010, 0101 0101 |

Word 0 holds the drive code of the stage (code 6, centred on 2.4 GHz at tt), and words 1 and 2
are one step either side of it.

## Ports

| port | direction | description |
|---|---|---|
| WSEL0 to WSEL3 | input | one-hot word select, buffered inside onto the word lines |
| PRE_N | input | bitline precharge, active low |
| LATCH | input | output latches transparent while high, holding while low |
| Q0 to Q7 | output | latched word, Qb equal to the stored bit |
| VDD, VSS | supply | 1.2 V and ground; VSS is the guard ring |

Every port is labelled on Metal3 except VSS, which is labelled on the ring's Metal1.

## Read path

While PRE_N is low, a PMOS on each bitline charges it to VDD. When a word line rises, every bit
cell of that word with a via discharges its bitline. A sense inverter turns the bitline into SOb,
which rises for a stored 0, and a weak PMOS keeper fed back from SOb holds an undischarged
bitline at VDD against leakage and coupling. SOb passes through a transmission gate, open while
LATCH is high, to a loop of two inverters, and a second transmission gate closes the loop while
LATCH is low. The output Qb is the first inverter's output, so Qb reads the stored bit. Each word
line has a buffer of two inverters driven by its WSEL, and one inverter makes LATCH_N from LATCH,
so the sequencer drives gates only.

## Sizes

| device | w / l (um) | reason |
|---|---|---|
| bit cell | 0.7 / 0.13 | two contacts in the drain, so its strip holds a Via1 (0.3 um holds none and the generator stops) |
| precharge | 1.0 / 0.13 | a full bitline in 0.33 ns at slow, under half a clock phase (below) |
| keeper | 0.3 / 1.0 | under 5 % of a bit cell's current at every corner (below) |
| sense inverter | P 2.0, N 0.4 / 0.13 | switches above VDD/2, so SOb rises early in the bitline's fall |
| latch gates | P 0.5, N 0.5 / 0.13 | |
| latch forward inverter | P 1.0, N 0.5 / 0.13 | drives Qb |
| latch back inverter | P 0.3, N 0.3 / 0.13 | closes the loop through the second gate |
| word-line buffer | P 2.0, N 1.0, then P 6.0, N 3.0 / 0.13 | the word line rises in 0.16 ns (10 to 90 %) at slow on the extracted cell |
| LATCH inverter | P 2.0, N 1.0 / 0.13 | |

### Keeper against the bit cell

One operating point of the kit's models per corner, each device alone: the bit cell with its
gate at VDD and its drain at VDD/2, and the keeper on (gate at 0 V) with the bitline at VDD/2.

| corner | bit cell (uA) | keeper (uA) | keeper / cell |
|---|---|---|---|
| tt, 27 C, 1.2 V | 237.9 | 9.63 | 4.0 % |
| ss, 125 C, 1.08 V | 128.5 | 5.34 | 4.2 % |
| ff, -40 C, 1.32 V | 387.6 | 15.87 | 4.1 % |
| sf, 125 C, 1.08 V | 144.1 | 6.65 | 4.6 % |
| fs, -40 C, 1.32 V | 356.0 | 14.08 | 4.0 % |

The least margin is at sf_hot, where the cell carries 21.7 times the keeper's current. Taken
across corners, a keeper at ff against a cell at ss would still be 12.4 % of it. The keeper in
turn holds a bitline against four off cells: one off cell leaks 0.33 nA at sf and 125 C with
VDD on its drain, about 1/5000 of the keeper's current.

### Precharge against a full bitline

The bitline of rom_zeros, with a via in every word, carries the most capacitance. By hand it is
30.1 fF: 19.6 fF of wiring from the extracted netlist (the greatest of its eight bitlines,
coupling counted to ground) and 10.5 fF of devices. The devices are four bit-cell drains, the
precharge and keeper drains and the sense inverter's gates, from the kit's model card at zero
bias (Cox 15.4 fF/um2 for toxo 2.24 nm, cjorbot 0.98 fF/um2, cjorsti 0.025 fF/um, overlap
0.45 fF/um of width). At ss, 125 C and 1.08 V the precharge PMOS gives 121 uA into an empty
bitline and 100 uA at VDD/2, so with the smaller current it charges the full bitline from 0 V to
VDD in 30.1 fF x 1.08 V / 100 uA = 0.33 ns, against half of the 10 ns phase. The margin is 15
times.

### Read time by hand

The same bitline falls to VDD/2 in 30.1 fF x 0.54 V / (128.5 - 5.3) uA = 0.132 ns. The bench read
0.165 ns from the word line's rise through VDD/2 to the last bitline's fall through VDD/2 at slow
(bitline_ns), 1.25 times the hand figure, because the word line is still rising while the cell
discharges. `tests/test_rom_bench.py` holds the ratio between 0.75 and 1.5 on the extracted
cells at slow, so a factor of 2 either way fails. read_ns adds the sense inverter, whose input
ramps with the bitline, and came to 0.335 ns at slow.

## Layout

![ROM layout](figures/rom_layout.png)

The cell is 144.7 by 45.6 um with its guard ring (6595.5 um2). Nine columns sit side by side:
the word-line buffers and the LATCH inverter on the left, then one column per bit. Each column
has a P row over an N row, every device an island of one finger with its source and drain
leaving downward and its gate upward. Each terminal reaches a Metal3 track of its net in the
channel beside its row through Via1 and a Metal2 stub, and nets that reach more than one channel
are joined by Metal2 feeds right of each column's devices. Metal2 runs only up and down and
Metal3 only across, so no order of tracks is needed. The global nets (VDD, VSS, PRE_N, LATCH,
LATCH_N) have tracks across the whole cell, a column's own nets share slots with the same nets
of the other columns. Each column has an n+ tap in the nwell of its P row and a p+ tap in its N
row.

The array lies below the rows. Bit b of every word sits under the bitline feed of column b, and
the feed runs on down as the Metal2 bitline to the first word, via or not, so that every bitline
is loaded alike. Each word row has a p+ rail on VSS under its cells, whose Metal1 runs on to the
ring, and its word line in Metal1 over the cells' gate pads, reached from the buffer's feed on
the left. `make plots` draws the figure above from `build/gds/rom.gds`.

signoff's extraction (`.ci/run` on commit e6a74f3) gives 146 PSP instances in every ROM cell, with 1386 to 1458 resistors and 1887 to 2050
capacitors.

## Checks

- signoff's DRC, LVS and extraction with R and C on all five cells, and `make kit-lvs` with the
  kit's KLayout deck. A bit without its via leaves its drain on a net of its own, and the kit's
  deck pairs those nets only with a warning, because the bits of one word line are alike.
  `make kit-lvs` takes such a pair as matched only where both nets reach one device terminal and
  no pin (DR-21), and a via dropped or added in the CDL view still fails it.
- Our ring closure check on every ROM cell (`make checks`).
- `tests/test_rom.py` reads the words of every cell back from its GDS with gdstk, from the Via1
  on each bit cell's drain, and compares them with `design/rom.toml`.

## Read pattern test

`benches/rom.sp` instantiates all five cells on one supply and drives them from one sequencer
of XSPICE models (d_dff, d_and, d_inverter, an adc_bridge for the 100 MHz clock and a
dac_bridge at 0 V and VDD for the six inputs). A one-hot ring of four flops steps through the
phases of a word, one clock period each, and a second ring of four flops steps through the words.

| time in word k (ns from 40k) | edge |
|---|---|
| 0 | PRE_N falls: precharge |
| 5 | the word ring moves on, while no word line is up |
| 10 | PRE_N rises, then WSELk 50 ps later: select |
| 20 | LATCH rises: latch |
| 30 | LATCH falls: release; nothing else moves at this edge |
| 40 | PRE_N falls, then WSELk 50 ps later: the next word's precharge |

The latch closes a whole phase before the precharge starts, so it never sees the bitlines
recover. The word line falls one gate delay after PRE_N, which costs only current.

![One read at tt](figures/rom_read.png)

`make rom-timing` runs the bench once at tt on the extracted cells and draws the read of word 0
of rom above. The deck writes the waveforms into its run folder, and `etalon.measure.rom` reads
them with `netlist/rom.words`, which the build writes from `design/rom.toml`. For each close of
the latch the word is the one whose WSEL is up, the outputs are read 15 ns later against VDD/2,
and every bit that differs from the programmed word counts in read_errors. read_ns is the time
from the cell's own word line rising through VDD/2 to the last sense output rising through VDD/2
among the bits that read 0, the greatest over every word of every cell. bitline_ns is the same to
the last bitline's fall. The project row rom_read_ns holds read_ns under 5 ns, half of the select
phase.

The measure's tests (`tests/test_rom_measure.py`) work on hand-made waveforms: one flipped bit
reads one error, swapped words read twice their Hamming distance, the slowest read is taken in
both orders, and a missing file, a garbled line, a missing column, cell or word fails.
`tests/test_rom_bench.py` runs the bench on planted copies, on the schematic at tt:
`tests/faults/rom_flip_via.patch` draws bit 3 of word 0 of rom the other way and reads exactly
one error, and `tests/faults/rom_swap_selects.patch` swaps rom's WSEL1 and WSEL2 and reads
exactly 4 errors, twice the 2 bits by which codes 5 and 7 differ with their complements.

## Results

From the ROM bench in `.ci/run` on a clean clone of commit e6a74f3, on the extracted cells (a
`signoff run` of the same tree before the commit gave the same figures):

| corner | read_errors | read_ns | bitline_ns |
|---|---|---|---|
| tt | 0 | 0.207 | 0.101 |
| slow | 0 | 0.335 | 0.165 |
| fast | 0 | 0.137 | 0.067 |
| sf_hot | 0 | 0.265 | 0.140 |
| fs_cold | 0 | 0.166 | 0.077 |
| 40 samples at tt | 0 in every sample | 0.210 to 0.222 | 0.103 to 0.110 |

rom_read and rom_read_mc pass, and so does rom_read_ns at every corner with 4.67 ns to spare.

## Run time

The ROM bench took 39.5 s per run on the extracted cells in the same `.ci/run` (36 to 44 s, from
the writing of each deck to its log, eight runs beside each other). Its 45 runs (five corners and
40 samples) came to 29.6 core-minutes, against the architecture's 30 core-minutes for the ROM
bench and the coexist bench together, so the coexist bench will need room of its own. The bench's maximum step of 197 ps moved read_ns at tt by 0.1 ps
against 97 ps and cut a run from 49 s to 36 s. The three unit tests of `tests/test_rom_bench.py`
took 85 s on an idle machine.

The whole `.ci/run` on commit e6a74f3 took 35 min 41 s of wall time (`make test` 2139 s), and
13630.9 s of user and 133.5 s of system time under `/usr/bin/time`, 229.4 core-minutes on 8
cores. The run before the ROM (commit 4a8c381) took 28 min 40 s and 187.4 core-minutes, so the
ROM added 42 core-minutes, of which the bench is 29.6, and the whole stayed under the
architecture's budget of that time, 300. The budget is now 150 for the whole run and 18 for the
ROM bench (architecture, Build and CI).

In the clean-clone run of commit bdfc338 on six cores the ROM bench took 52.4 s per run and
39.3 core-minutes in all. Its deck holds the five ROM cells: 5,568 equations, whose KLU factors
hold twice the matrix's own non-zeroes (107,459 fill-ins), so that of a 39.2 s analysis at tt
factoring takes 16.2 s and loading the devices 19.3 s (ngspice's `rusage`). Two levers were
measured on the tt deck of a clean-clone run, copied to a scratch folder and run again with the
cells' netlists edited or rebuilt:

| netlist | VSS resistors per cell | time at tt |
|---|---|---|
| as extracted (commit ea2f03a), three runs beside each other | 710 | 41.3 s of CPU |
| every cell's VSS joined into one node, beside it | 0 | 28.9 s of CPU |
| as extracted (commit bdfc338), on a core of its own | 710 | 39.2 s of analysis |
| the word rows' rails drawn as Metal1 alone, without Activ, pSD and contacts, beside it | 442 | 38.0 s of analysis |

Most of a cell's VSS resistors hang on the four rails under the word rows, each a node with a
resistor to 54 to 59 device terminals in signoff's netlist. Without their ties the count falls
by 38 %, but the run by only 3 %, so that drawing is not taken. A trial build (not kept) with contacts every 5 um on the rails
(instead of every 1 um) left 683 of the 710. The ROM bench stays 21 core-minutes over its 18.

