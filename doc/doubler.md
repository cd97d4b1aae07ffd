# Doubler stage

The stage doubles a 1.2 GHz quadrature drive to 2.4 GHz. Four sg13_lv_nmos of 80 um each (the
quad) take the four phases on their gates, and their drains are paired, 0 and 180 degrees on
OUTP and 90 and 270 degrees on OUTN. The fundamental cancels inside each pair, and the two pairs'
second harmonics leave in antiphase as a differential output. The quad's sources meet on SRC,
where the tail mirror sinks 200 IREF, so the average current is set by the chip's bias generator
and the conduction angle follows from the drive. The tank is the bench's inductor at each
output with a fixed MIM, the drains and the 4-bit bank between OUTP and OUTN.

So far the stage is a netlist of the tile's own cells (`etalon/blocks/doubler.py`, written to
`netlist/doubler.spice`). Every cell it places is laid out and signed off on its own, and the
stage's layout comes next. Until then signoff holds the stage's schematic to every row, and the
extracted items wait in `signoff/pending`.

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
| XCTANK | mim_tank | OUTP to OUTN | 14.8 um square, 331 fF |
| XBANK | capbank | OUTP, OUTN, TUNE0 to TUNE3 | 15 units of 83 fF pairs |

The coupling capacitors put their top plate on the gate, so that the bottom plate's larger
stray capacitance loads the 50 ohm drive and not the gate. The second harmonics of the two pairs
cancel at SRC, so 4 pF there is enough. The counts live in `design/doubler.toml`, and the cells
keep their sizes in their own files.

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
loss, 50 ohm against Q w L = 452 ohm, so 45.0 ohm. -3 dBm into 100 ohm is 158 mV peak on each
side, so each pair must give 3.52 mA at 2.4 GHz.

| conduction angle | I2/I0 | quad current for -3 dBm |
|---|---|---|
| 120 degrees | 1.265 | 5.56 mA |
| 150 degrees | 0.958 | 7.34 mA |

Behind the reference paper's 75 % network (1.249 dB, `etalon.analysis.network`) the same power
would cost 8.48 mA at 150 degrees. This release drives the 100 ohm load directly, so the
network's loss is not in the benches. With the tail at 10 mA the stage has room for both.
The drive bench at tt gave +0.55 dBm at 10.07 mA of tail, which the series reads as I2/I0 = 1.05,
a conduction angle of about 141 degrees. At slow the fixed code leaves the tank 4 % low, so the
same reading (148 degrees) also holds the detuning and is not a conduction angle.

## Tuning

The tank needs 1.76 pF per side at 2.4 GHz with 2.5 nH. The bank alone is 376 to 426 fF
differential when off (the bank's extracted bench, signoff run of commit b84474d), 0.8 pF per side, far more than the 0.7 pF fixed
capacitor of the architecture leaves room for. The fixed MIM is therefore 14.8 um square
(331 fF differential, 0.66 pF per side). It was sized so that code 0 stays above 2.4 GHz at
slow and code 15 below it at fast with margin on both sides, and with more margin at the top,
because the stage's wiring will add capacitance that does not scale with the MIM corner.

The tune bench injects 1 A between OUTN and OUTP with the inductors and the load on, sweeps 1.8
to 3.2 GHz in 5 MHz steps for each code, and `etalon.measure.resonance` takes the zero-phase
frequency of V(OUTP) - V(OUTN) and the capacitance Im(Y)/w at 2.4 GHz. Code 8 lies nearest
2.4 GHz at tt (2.389 GHz), so the drive and ripple benches hold TUNE3 high. A unit test reruns
the tune bench at tt and fails if the benches' code is not the nearest one.

## Results

From `make test` on commit 707f289 (its `signoff run signoff/tile.toml`, last line SIGNOFF
OPEN), on the stage's schematic (the cells'
netlists under `netlist/`). The benches are `benches/drive.sp` (40 ns to settle, then 24
periods of 1.2 GHz), `benches/ripple.sp` (40 ns, then one 10 MHz period) and `benches/tune.sp`,
with `etalon.measure.spectrum` taking the tones.

| figure | tt | slow | fast | sf_hot | fs_cold | row |
|---|---|---|---|---|---|---|
| fund_rej_db | 98.0 | 96.9 | 100.0 | 98.3 | 98.0 | at least 25 |
| pout_dbm | +0.55 | -0.56 | +1.15 | -0.54 | +1.23 | at least -3 |
| idd_ma | 10.28 | 9.72 | 10.87 | 9.75 | 10.83 | at most 12 |
| spur_dbc | 56.0 | 54.9 | 56.9 | 54.3 | 57.2 | at least 40 |
| f_top_ghz | 2.670 | 2.588 | 2.759 | 2.674 | 2.665 | at least 2.4 |
| f_bottom_ghz | 2.205 | 2.115 | 2.310 | 2.211 | 2.201 | at most 2.4 |
| step_min_lsb | 0.988 | 0.989 | 0.987 | 0.988 | 0.988 | at least 0.5 |
| iref_headroom_v | 0.791 | 0.661 | 0.933 | 0.687 | 0.909 | at least 0.3 |
| drain_eff_pct | 9.41 | 8.53 | 9.33 | 8.55 | 9.51 | at least 8 (stretch) |

The closest rows are tune_bottom at fast (2.310 GHz, 3.8 % under its limit), output power at
slow (2.44 dB over) and supply current at fast (1.13 mA under). Over 40 mismatch samples at tt:

| figure | least | greatest |
|---|---|---|
| fund_rej_db | 46.3 | 72.4 |
| pout_dbm | +0.36 | +0.76 |
| idd_ma | 9.98 | 10.62 |
| spur_dbc | 55.8 | 56.2 |
| f_top_ghz | 2.668 | 2.671 |
| f_bottom_ghz | 2.204 | 2.206 |
| step_min_lsb | 0.985 | 0.992 |

Mismatch costs the rejection most, because the pairs' cancellation is what the row measures,
and it moves the supply current by the tail mirror's 2 % spread. The cut_unit_cap fault, which
leaves one MSB unit out of the bank in both views, reads 0.032 LSB on tune_step at slow in the
same run, so the row catches it.

The unit tests run the drive bench at tt and hold the fundamental 60 dB down in its first
window (DR-2), and compare idd_ma with the branches of an operating point (the tail through the
inductors, the divider through a sense source, and IREF) within 2 %.

## Run time

Per run, on the schematic, from the run folders of the same signoff run: drive 14.2 s on
average (10.7 to 23.1 s), ripple 24.7 s (140 ns), tune 3.1 s. With five corners and 40 samples
the three benches took 31.5 core-minutes, and the mirror's extracted bench, which now carries the
bias cell, another 33.7. The whole `make test` took 10 min 21 s of wall time and 70 core-minutes
on 8 cores, inside the architecture's 100 core-minutes.

The architecture's budget gives drive and ripple 45 core-minutes on the extracted stage and
assumed 12 s of ngspice time for 60 ns of it. The schematic alone already takes 14.2 s for
60 ns, and the ripple bench runs 140 ns instead of 120 ns, because after 20 ns of settling the
spur read 1.1 dB better than over later windows (57.6 dBc against 56.0 to 56.9 dBc at tt, probes
of the schematic not kept in the repository). The extracted stage will be slower, so the budget
is the main risk of the stage layout, together with the mirror's bench.

## Probe with every cell extracted

Until the stage is drawn, its benches run on the stage schematic with each cell's extracted
netlist in place of its schematic. `benches/probes/extracted_stage.py` takes the subcircuit
`doubler` from `netlist/doubler.spice` and every cell that it places from `build/extracted/`,
where `signoff extract signoff/tile.toml CELL` writes each cell flat with the schematic's port
order. The probe stops when a cell has no extraction, when an extraction is older than the
cell's layout, when it is not one closed flat subcircuit of that cell, or when its ports are in
another order than the schematic's.

The committed decks of drive, ripple and tune run under a header that loads the kit's corner
models as signoff does. The corner's supply, temperature and IREF are read from the locked
limits file. The header adds `.options klu`, and a run fails unless ngspice reports KLU as its
only solver. Transients take a 10 ps maximum step in place of the decks' 5 ps, and every run
uses one ngspice thread. Each run has its own folder under `build/probes/` with its deck, cells,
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
