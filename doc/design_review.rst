Design review of the doubler tile
=================================

This is the project's table of the faults found in the plan of the tile, with their fixes and
the test or run that covers each. DR-1 to DR-7 come from the first review of the plan, which
worked each case by hand and with short schematic decks on the kit models. DR-8 and DR-9 come
from a second review that read the plan and the specification and simulated nothing. DR-9 has
since been shown with a probe deck on the kit's models; DR-8 needs the stage and waits for it.
DR-10 came from a later probe of the plan with an ideal tail. DR-11 was found when the stage's
schematic first ran under drive. DR-12 to DR-14 were found by a probe of the stage schematic with
the cells' extracted netlists in place and by the kit's KLayout LVS deck, and DR-15 to DR-19 by a
review of the revised plan that worked by hand and with short operating-point decks on the kit's
models. No limit of the specification was changed for any of them; DR-13 changed the benches'
inductance, which the architecture leaves to the bench.

Where the covering test belongs to a block that is not built yet, the row names that block, and
the block's row in ``signoff/pending`` carries the rule until it is built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With an open-loop replica bias no device width holds both output power at the slow
       corner (-2.91 dBm at W = 40 um) and supply current at the fast corner (12.9 to 13.1 mA).
       An rppd reference from VDD moves the wrong way over the corners.
     - serious
     - The cascode mirror sinks a tail of about 200 IREF from SRC, so the mirror and not the
       process sets the quad's average current. IREF is 50 uA within 5 % from the chip's bias
       generator, and each corner takes the end that hurts it.
     - The drive bench at all five corners and over 40 samples. On the stage schematic (signoff
       run of commit 707f289) the worst output power is -0.56 dBm at slow and the worst supply
       current 10.87 mA at fast. The extracted stage comes with the stage layout.
   * - DR-2
     - Sources with a phase argument start the 90 and 270 degree coupling capacitors 0.57 V
       off their steady charge, and they settle with 10 kohm and 2 pF. A healthy stage then
       reads 17.5 dB of fundamental rejection over 30 to 40 ns.
     - serious
     - Each phase is a delay of phase/360 of the period, and figures are taken over whole
       periods after a stated settling time.
     - ``tests/test_doubler.py`` runs the drive bench on the stage schematic at tt and holds
       rejection above 60 dB in its first window (40 to 60 ns); the signoff run of commit
       707f289 read 98.0 dB there.
   * - DR-3
     - The drains alone give about 43 fF per side, so the tank sits near 7.7 GHz at code 0 and
       3.8 GHz at code 15, and tune_bottom fails by 1.4 GHz at every corner.
     - serious
     - A fixed differential cap_cmim of about 0.7 pF carries most of the tank capacitance, and
       the bank is sized on top of the measured rest.
     - The tune bench on the stage schematic at all five corners. The bank's off capacitance
       turned out larger than planned, so the fixed capacitor is 331 fF, not 0.7 pF. The signoff
       run of commit 707f289 read code 0 at 2.588 GHz at slow and code 15 at 2.310 GHz at fast.
       DR-13 later centred the tank on the extracted cells with 3.2 nH and a 50 fF fixed MIM.
   * - DR-4
     - The first CI budget came to 352 core-minutes, about 176 minutes on two cores.
     - serious
     - The budget is kept in core-minutes, under 100 in all, transients use a 5 ps maximum
       step, and settling is fixed at the source (DR-2), not by longer runs.
     - The timed whole run of signoff written into the notes at each block and held against the
       budget table of the architecture. The note Doubler stage (Run time) gives the time of each
       bench: in ``.ci/run`` on commit 4e7da23 the three stage benches took 145.6 core-minutes
       on the extracted stage and the whole run 158.7 core-minutes, 24 min 37 s on 8 cores.
   * - DR-5
     - Halving the 0 degree device from 10 to 5 fingers cannot be drawn in the common-centroid
       pattern, so the half_width fault would end in a generator error or an LVS short.
     - moderate
     - The fault ties half of the device's gate fingers to VSS in the generator, in both
       views. The row primitive takes a gate net for every finger, so the pattern stays legal.
     - ``tests/test_mos.py`` draws a row with fingers on VSS and reads their nets back from the
       GDS. The half_width fault (``tests/faults/half_width.patch``) ties the outer finger of
       each of the ten 0 degree units to VSS in both views, so the device's centroid stays on
       the row's centre; in a planted copy the quad stays clean in DRC and LVS and the
       schematic read 20.2 dB at tt against 97.3 dB. On the extracted stage the [[fault]]
       entry holds spec:fund_rejection (note Doubler stage, Results).
   * - DR-6
     - The bank's off capacitance and the loss of its rppd DC paths were in no budget. With
       200 kohm paths a bit is 14.6 fF off, the span falls to plus and minus 9.3 % and
       tune_bottom fails at the fast corner.
     - moderate
     - Each bit is budgeted by its simulated on less off capacitance and its parallel loss at
       slow and fast. The effective span is sized for plus and minus 13 %, and the bank's loss
       stays above 5.6 kohm per side.
     - The bank's own bench on the extracted bank at every corner, with the project rows
       capbank_span (26 % at the typical MIM, scaled by 0.9 and 1.1 at the MIM corners) and
       capbank_loss (5.6 kohm per side). The signoff run of commit b84474d read 24.1 % at fast
       and 5.80 kohm at slow. The stage's tune_step and tune_bottom at every corner come with
       the stage schematic. The bank's DC paths went to one rppd chain per node of each bit,
       because a chain on every unit's nodes costs about 37 uS each at 2.4 GHz whatever its
       length.
   * - DR-7
     - With the load on, the loaded Q per side is about 1.2, and the peak of the tank's impedance
       sits 3 % above its zero-phase frequency, so a peak finder fails tune_bottom on a healthy
       bank.
     - moderate
     - Resonance is the zero-phase frequency of the differential tank impedance, and capacitance
       is Im(Y)/w. The drive bench's code is chosen by the same definition.
     - ``tests/test_resonance.py`` runs the finder on a parallel RLC deck with the load on,
       against the closed-form zero-phase frequency, and on a lossy one whose peak of the
       impedance lies 8 to 11 % away from its zero phase. The drive bench's code (8) is the
       tune bench's nearest code at tt, which ``tests/test_doubler.py`` checks.
   * - DR-8
     - The crossings run each block's shortest bench, which for the stage is the small-signal
       tune bench. A tail mirror starved of headroom at ss, -40 C, 1.08 V and 47.5 uA would miss
       output power inside the stated range while the crossing reads good. The plan also gives
       no VDD or IREF for a crossing.
     - serious
     - The drive bench runs at every crossing as well as the tune bench, and each crossing
       states its VDD and IREF, ss at -40 C with 1.08 V and 47.5 uA.
     - The crossings study (``unbuilt:study:crossings`` carries the rule until it is built).
   * - DR-9
     - IREF has only a current in the port table. The bench's ideal current source forces
       47.5 uA even where the pin sits near or above VDD, so a mirror and replica stacked in the
       IREF branch would pass every row and leave the chip's bias generator without headroom.
       ``benches/probes/iref_pin.sp`` shows it with the kit's models: a cascode bias diode
       stacked on the reference (both 16 um by 1 um) puts the pin at 0.817 V at the slow corner
       (the deck's default) and at 0.937 V at ss, -40 C, 1.08 V and 47.5 uA (res_typ and
       ``-D tc=-40``), leaving 0.263 V and 0.143 V. The self-biased reference with about
       4 kohm of rppd between the gates leaves 0.471 V and 0.437 V in the same runs.
     - serious
     - IREF gets a maximum pin voltage of VDD - 0.3 V, which the bias generator must be held
       to. The mirror's cascode was first self-biased through an rppd between the two gates;
       since DR-11 its gates hang on the stage's bias divider, and the pin sits one gate voltage
       up. The mirror's own bench and the drive bench print the headroom VDD - V(IREF), and a
       project row of each fails it under 0.3 V at every corner.
     - The project rows ``mirror_iref_headroom`` (extracted mirror and bias cell) and
       ``iref_headroom`` (drive bench, stage schematic), at least 0.656 V and 0.661 V at every
       corner in the signoff run of commit 707f289, worst at slow. The crossings come with
       ``unbuilt:study:crossings``.

   * - DR-10
     - The drive bench keeps the code that centres the tank at tt, so at slow the MIM corner
       moves the tank 5 % low. With a 40 um quad, an ideal 9.5 mA tail and that detuning, a
       probe gave -2.5 dBm at slow, 0.5 dB from the row before the real mirror, the bank's loss,
       extraction and mismatch.
     - moderate
     - The quad grows to 80 um (20 fingers of 4 um). With the tail fixed, wider devices steer
       the current more sharply between the phases.
     - The drive bench at slow on the stage schematic: -0.56 dBm with the real mirror, the bank
       and the fixed code (signoff run of commit 707f289). The extracted stage comes with the
       stage layout.
   * - DR-11
     - The self-biased cascode mirror met its own DC bench, but in the stage it took about
       50 ns to settle after the drive started. SRC steps up by about 0.3 V, the cascode's
       gate-drain capacitance carries the step into its gate at IREF, and that charge leaves
       only through the reference, mirrored 200 times. A schematic probe at tt (not kept in the
       repository) read 13.7 mA of tail over the first 10 ns and 12.0 mA over the drive bench's
       40 to 60 ns window.
     - serious
     - The cascode gates become the mirror's port CASCODE, held by the stage's bias cell, an
       rppd divider from VDD on a diode of the quad's finger. The step now lands on a node of a
       few hundred ohms. The IREF pin drops to one gate voltage, which also widens DR-9's
       headroom.
     - A probe of the committed stage at tt and slow read the supply current over 40 to 60 ns
       within 0.1 % of its value over 140 to 160 ns (note Doubler stage, Bias). The ripple bench
       settles 40 ns, not 20 ns, because the spur still read 1.1 dB high after 20 ns. No bench
       of the mirror's own checks its settling.
   * - DR-12
     - The extracted cells as first drawn made the stage's benches about 100 times slower than
       the schematic. The mirror held 1638 PSP instances and 12,705 resistors, the bank 420 and
       2,286, and 5 ns of drive took 634 s with ngspice's default solver and 85 s with KLU.
     - serious
     - KLU for every simulation (``options = "klu"`` under [spice]), the mirror redrawn with one
       reference finger and 200 output fingers of 16 um and its cascodes in 41 wide fingers,
       the bank's switches in 8 fingers of 14.7 um and its DC paths in 4 segments of 20.6 um,
       and a 10 ps maximum step on the extracted stage (the probe runs at 10 ps; the committed
       decks keep 5 ps while they run on the schematic).
     - ``signoff extract`` on commit f346c88: mirror 253 PSP instances and 2,596 resistors, bank
       120 and 1,320, the stage's cells 457 in all. The probe with every cell extracted timed
       drive, ripple and tune at tt (note Doubler stage, Bench times with every cell extracted).
       On the extracted stage (457 PSP instances, 9,361 resistors) the drive bench at 5 ps read
       pout 0.011 dB and fund_rej 0.018 dB from 10 ps, and ripple at 5 ps the spur 0.045 dB
       from 20 ps (probe ``--stage`` on commit 8c7dcd1, note Doubler stage, Benches on the
       extracted stage).
   * - DR-13
     - Extraction moved the tank down: with every cell extracted code 0 fell to 2.321 GHz at
       slow and code 15 to 2.195 GHz at fast. A smaller fixed MIM alone cannot hold 3 % on both
       sides of the extracted cells and keep the schematic's tune_bottom at fast, because the
       schematic lacks the extracted bank's off capacitance and the quad's wiring.
     - serious
     - A design change: the benches' inductance goes from 2.5 nH to 3.2 nH, so the bank's span
       is a larger share of the tank, and the fixed MIM from 14.8 um to 5.72 um square (50 fF).
       The drive and ripple benches hold code 12, the schematic's nearest code at tt.
     - The probe's tune command with every cell extracted on commit f346c88: code 0 at slow
       2.514 GHz (+4.7 %), code 15 at fast 2.232 GHz (-7.0 %). ``signoff sim`` of tune on the
       stage schematic: code 15 at fast 2.387 GHz, code 0 at slow 2.954 GHz. The stage's own
       wiring took code 0 at slow to 2.480 GHz, and the MIM was re-centred on the extracted
       stage to 2.0 um square (6.32 fF): code 0 at slow 2.550 GHz (+6.3 %), code 15 at fast
       2.243 GHz (-6.5 %), the drive and ripple benches on code 6. tune_top, tune_bottom and
       tune_step on the extracted stage at every corner and sample in ``.ci/run``.
   * - DR-14
     - The kit's KLayout LVS deck read our rppd as a wire, because PolyRes was not drawn, so
       rbias, bias and capbank failed it while signoff's DRC and LVS passed.
     - serious
     - The resistor generator draws PolyRes over each body (DR-17), every cell has a CDL view
       ``netlist/CELL.cdl``, and ``make kit-lvs`` runs the kit's deck on every drawn cell.
     - ``make kit-lvs`` in ``make test``: all nine drawn cells match (run on commit 3fc747c,
       35.7 s). ``tests/test_kitlvs.py`` holds that a device one grid step wider, a segment one
       step longer, a renamed port, a missing GDS, a run folder without a verdict line and a
       listed cell that matches fail. Since the stage was drawn, ``make kit-lvs`` covers it as
       well: ten cells match (commit 4e7da23), and ``unbuilt:check:kit_lvs`` is dropped.
   * - DR-15
     - A mirror with wider output fingers than its reference misses its ratio by up to a
       factor of 2, because the kit's current per micron changes by about 47 % between 2 um and
       44 um fingers.
     - serious
     - Every matched finger of the mirror is 16 um by 1 um, and the ratio of 200 is set by the
       count: 1 reference finger and 200 output fingers, with an off finger beside the
       reference and dummies at the row ends.
     - The mirror's rows at every corner on its extraction (ratio within -1.76 to +1.84 %,
       spread 1.18 %, IREF headroom 0.731 V at slow, ``signoff sim`` on commit 2a7ba5f), and
       ``tests/test_mirror.py``, which reads every finger on IREF back from the GDS with gdstk
       (201 matched and 10 dummies) at one width, the off finger at the same size, and counts
       1 to 200 by the drain nets.
   * - DR-16
     - The stage-bench times in the budget were below the plan's own probe: 70 to 113 s for
       drive and 175 to 283 s for ripple from the probe's parts, against 60 s and 150 s.
     - serious
     - The three benches are timed with every cell extracted before the stage is drawn, the
       budget is set from the worst run with 20 % of margin, and the levers are measured.
     - The probe's times at tt (drive 77.0 to 84.7 s, ripple 159 to 200 s, tune 35 to 47 s)
       and levers (drive settling 10 ns, ripple at 20 ps, tune at 57 points) in the note Doubler
       stage (Budget): 298 core-minutes for the three benches as committed, 164 with the
       levers. On the extracted stage drive takes 10 ns of settling (0.017 dB), ripple 20 ps
       (0.045 dB from 5 ps) and tune 57 points (17 kHz); the ripple spur holds 0.05 dB with no
       settling up to 80 ns, wandering by about 1 dB after 30 ns, so the bench keeps its
       40 ns. The timed whole run with the extracted stage is in the note Doubler stage,
       Run time.
   * - DR-17
     - PolyRes over the whole resistor box gives the kit's deck one device with 8 ports, and
       PolyRes over each segment's whole poly gives segments of 5.15 um, not 4.65 um, with
       their heads off their contacts.
     - moderate
     - PolyRes over each segment's body only, where the kit's rppd PCell places it (read, not
       copied).
     - ``tests/test_kitlvs.py`` runs the kit's deck on rbias and holds that it extracts exactly
       the four segments of the netlist, each w = 0.5 um and l = 4.65 um, in one chain with
       every body on VSS; ``make kit-lvs`` on rbias, bias and capbank.
   * - DR-18
     - The lone guard ring holds no device, so the kit's deck would fail it on every run of
       the step.
     - moderate
     - The ring carries Substrate (40/0) and a ``sub!`` text, as the kit's ptap1 PCell draws
       it, and its CDL view lists one ptap1 from VSS to the substrate. ``make kit-lvs`` also
       reads ``kit_lvs:CELL`` rows with a 'tool:' reason and fails a listed cell that matches;
       no cell needs one now. signoff's own LVS of the ring stays on its 'tool:' row.
     - ``make kit-lvs``: guard_ring matches. ``tests/test_kitlvs.py`` holds that a listed cell
       that matches fails the step and that a row without a 'tool:' reason fails.
   * - DR-19
     - The drain efficiency at slow may fall to about 7.9 % after extraction, under the
       stretch row's 8 %.
     - moderate
     - None in this issue; the row is stretch and gates nothing. Power regained at slow (a short
       OUTP and OUTN route, the tank re-centred) counts twice.
     - drain_efficiency on the extracted stage at every corner: 8.51 % at sf_hot and 8.59 % at
       slow at worst, 9.41 % at tt (``.ci/run`` on commit 4e7da23, code 6), so the stretch row
       is met.

DR-20 was found while the stage was drawn, with the kit's KLayout LVS deck.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-20
     - With one Metal1 path from the stage's ring through the resistors', the quad's and the
       bank's rings, the kit's flat LVS extracted no switch and no DC-path rppd of bank bits
       0, 1 and 3 and put TUNE0, TUNE1 and TUNE3 on VSS, while signoff's LVS matched. Cutting
       the path took the bank's VSS to the substrate alone, which signoff's LVS refuses. The
       cause in the deck was not found.
     - moderate
     - The bank's ring reaches the quad's ring on Metal2, with Via1 at each end, and no Metal1
       joins them. The placed cells carry no labels in the stage, so that the kit's deck names
       the stage's nets after its own ports only.
     - ``make kit-lvs`` on the stage (match) and signoff's LVS of the stage, both in
       ``.ci/run``; ``tests/test_doubler.py`` holds that no placed cell carries a label.

DR-21 and DR-22 were found while the ROM was drawn and its read pattern test written.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-21
     - A bit without its via leaves its drain on a net of its own. The kit's KLayout LVS said
       the netlists match but paired those nets only with a warning, because the bits of one
       word line are alike, and ``make kit-lvs`` counted them as unmatched nets, so every ROM
       cell failed the step (16 nets in rom, 32 in rom_ones).
     - moderate
     - The step takes a pair with a warning as matched only where both nets reach exactly one
       device terminal and no pin. Any other warning, and every mismatch, still fails.
     - ``tests/test_kitlvs.py``: the lone-terminal cases in both orders, rom as built matches,
       and a via dropped from or added to rom's CDL view fails. ``make kit-lvs`` on the five
       ROM cells.
   * - DR-22
     - The first ROM measure took each read's word from the cell's own word line that was up as
       the latch closed. A cell that decodes its word selects onto the wrong word lines then
       reads its own contents back and shows no error.
     - moderate
     - The deck writes the sequencer's word selects, and each read is held to the word whose
       WSEL is up as the latch closes. The cell's own word line only starts the read time.
     - ``tests/test_rom_bench.py``: rom's WSEL1 and WSEL2 swapped in a planted copy read exactly
       4 errors. ``tests/test_rom_measure.py``: word lines swapped inside a cell read twice
       their Hamming distance.

DR-23 to DR-27 come from a review of the plan for the tile, the coexist bench, the crossings and
the datasheet, and DR-28 from a probe of the landed stage's extracted netlist. The rows of the
blocks that are not built yet name the block that will cover them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-23
     - The coexist bench oscillates near 2.92 GHz on VDD to VSS when the drive returns to board
       ground while the quad's sources reach it through the package's 1 nH.
     - serious
     - The bench references the drive, the TUNE levels and the sequencer to the tile's VSS, and
       a project row holds the largest tone that is not a harmonic of 1.2 GHz 40 dB down.
     - The project row coexist_other_tone at the five corners (design note Tile, Results), and
       the board-ground twin at every corner (Tile, Quiet twin and board ground).
   * - DR-24
     - The coexist deck stops with a time step of 1e-23 s at a 10 ps maximum step when the
       ROM bench's pulse clock drives the sequencer through an adc_bridge.
     - serious
     - The coexist sequencer's clock is an XSPICE d_osc with a fixed control input.
     - ``tests/test_tile.py`` runs the coexist deck to its end at 10 ps on the schematic tile;
       the 5 ps twin at tt is in the design note Tile, Results.
   * - DR-25
     - At fast the extracted stage draws 10.93 mA, about 10.65 mA of it tail; with the mirror's
       3-sigma spread the tail is about 11.0 mA, over the 2.7 mA a drain track and the 11 mA
       of the source strap, the SRC bus and the mirror's VSS sheets that the stage was drawn for.
     - serious
     - The tail path is drawn for 11.3 mA: 10.65 mA times 1.035 for the 3-sigma spread (1.17 %
       sigma over 40 samples), with about 2.5 % left for the crossings. Drain tracks 2.9 um,
       SRC bus and VSS sheets 11.5 um, source strap 11.38 um, the mirror's XOUT bus 5.7 um.
     - The stage generator's current check (``etalon.blocks.doubler.check_currents`` and the
       cut counts in the drawing), with its tests in ``tests/test_doubler.py``; the crossings
       note will give the greatest tail current.
   * - DR-26
     - The locked corners pair ss only with wcs and ff only with bcs, so most crossings of
       process, res and cap cannot be reached by ``signoff sim --at``.
     - serious
     - The crossings study has its own configuration with a corner for each missing pairing,
       run only by ``make crossings``.
     - The crossings study, not built (``unbuilt:study:crossings``).
   * - DR-27
     - At 10 ns of settling the coexist figures measure start-up: the spur read 57.3 dBc with
       and without the sequencer running.
     - moderate
     - The coexist bench settles for 50 ns, and a quiet twin runs once a corner outside CI.
     - The quiet twin's figures at every corner in the design note Tile, and the bench's
       core-minutes there, Run time.
   * - DR-28
     - 6,595 of the extracted stage's 9,527 wiring resistors were on VSS, and joining them cut a
       drive run from 49.4 s to 27.1 s; the whole CI run took 229 to 269 core-minutes, over
       two hours on a machine of 2 cores.
     - serious
     - Every substrate tie (rings, the bank's rails, the mirror's tie strips) takes a contact
       every 5 um instead of every 0.34 um, which leaves 2,049 resistors on VSS. Drive and ripple
       fell by 33 and 26 % a run at tt, against the aim of half, and tune, which now sets its
       codes without reading the netlist again, by about two thirds. The unit tests and
       the kit's LVS run beside signoff. A two-stage mirror held the ratio rows by 0.23 % at
       best on the schematic and is not drawn; fewer instances in the bank, the quad and the
       mirror's cascode are refused by those cells' slot and conductor limits. The levers and
       their figures are in the design note Doubler stage, Extracted VSS and run time.
     - The resistor counts and the bench times before and after in that note, and the core-
       minutes and 2-core wall time of the clean-clone ``.ci/run`` written there.

DR-29 to DR-31 were found while the tile and its coexist bench were built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-29
     - On the extracted tile KLU stopped the coexist deck at 4e-19 s ("timestep too small" at
       the VDD pin), since the tile reaches the bench's ground only through the two pins'
       inductors and its level floats at the first tiny steps. The schematic ran.
     - serious
     - The deck sets ``rshunt=1e12``. A 1 kohm or 1 pF from the tile's VSS to ground, either
       inductor shorted, or ngspice's default solver also ran; the shunt changes no element of
       the package.
     - The five coexist runs in CI and the unit test of the deck.
   * - DR-30
     - The sequencer's charge drawn as ``ddt()`` of the clock in a B source sent the supply to
       -2 V at one clock edge with no decap; drawn as the rectified current of a capacitor driven
       by the clock, it was 20 times the charge set, from the trapezoidal rule's ringing.
     - serious
     - The charge is drawn as logic pulses of 100 ps at each clock edge, scaled by the charge
       over the width. A deck of the source alone draws 192.9 fC a clock period for 193.0 fC.
     - That deck's figure in the design note Tile, Coexist bench.
   * - DR-31
     - Without a decap the schematic tile bounces 103 mVpp at tt, and with 16 pF still 13.4
       mVpp, as the package's 2 nH rings with the tile's capacitance near 800 MHz on the
       sequencer's 100 MHz harmonics. The spur row held at 65.6 dBc in every case.
     - moderate
     - The decap is 32.5 pF, six MIMs of 60 by 60 um under the VDD band, for a goal of 10 mVpp,
       half of the ripple row's 20 mVpp.
     - The coexist bench's bounce at the five corners and the decap table in the design note
       Tile.

DR-32 to DR-34 come from a circuit review of the landed tile and its coexist bench, which read
the tile's sources and the last run's tables, probed one copy of the fast coexist deck and added
tones to that run's waveform.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-32
     - The VSS label sat on the tile ring's Metal1 at the foot of the trunk, 12.0 um wide, and
       the whole VSS current leaves the tile there: about 0.94 mA/um at the stage's greatest tail,
       against the 0.5 mA/um that the rails keep for 125 C. No check held that conductor, and the
       trunk was checked at the tail alone.
     - serious
     - VSS is labelled on the trunk's Metal4 where it crosses the ring at the lower edge, and the
       trunk is 14 um wide. The generator checks the Metal4 that it reads under the label, and
       the trunk, at the tile's whole VSS current: the tail's 11.3 mA, both supply feeds at the
       1 mA that each is checked at, and IREF at 52.5 uA, 13.35 mA against 14 mA. The ring
       closure check follows a label on an upper metal down its via stack to the ring's Metal1.
     - A tile test that reads the metal under the VSS label from the GDS with gdstk, cases just
       under the trunk's width and the port's, and the ring check's cases on the tile with its
       Via1 or Via3 taken out.
   * - DR-33
     - The other-tone row left out every bin within 100 MHz of 0, 1.2, 3.6, 4.8, 6.0 and 7.2 GHz.
       Tones added to the fast run's waveform at 1.25, 1.3 and 4.75 GHz (20 dBc), 3.55 GHz (15
       dBc) and 56.25 MHz (10 dBc) left both coexist rows unmoved, so an oscillation beside a
       harmonic would pass.
     - serious
     - The other tone takes every bin from DC to 7.2 GHz except the bins of the harmonics of 1.2
       GHz themselves and the 100 MHz either side of the carrier, which the spur row judges. The
       row only becomes stricter.
     - Measure tests with single tones at 1.3 GHz (30 dBc), 1.25, 3.55 and 4.75 GHz and 56.25
       MHz, each read at its own level, and tests that the harmonics' bins and the spur's band
       stay out. The coexist runs before and after are in the design note Tile, Results.
   * - DR-34
     - The ROM's VDD reached the band through a Metal4 neck 0.4 um wide, where the rails' table
       gave 1 um and checked 1 mA, and on the fast coexist deck the ROM's own rail bounced 32.8
       mVpp against 9.27 mVpp at the ports. Only the ports' bounce was recorded.
     - moderate
     - The ROM runs on its own rail, VDD_ROM: 2 um Metal4 straps over its VDD and VSS tracks (the
       VSS one out of the trunk), an rppd of about 41 ohm from the band's feed, and 29.4 pF of
       decap under the ROM. Every conductor of the feed is checked at 1 mA on its drawn width.
       VDD_ROM is a net of the tile's schematic, so every extraction keeps its name, and the
       coexist bench records its bounce against the VSS port beside the ports' bounce.
     - The coexist bench's rom_bounce_mv at the five corners, and a tile test that finds no
       Metal4 of the ROM's supply under 1 um wide.

The first review also worked the push-push sign of the harmonics, the -3 dBm and 45 ohm budget,
the 1.249 dB network loss, the MIM corners, the cut_unit_cap fault, the ripple spur through the
supply path and a VDD-referenced bias leg, and the ROM's 10 ns phases, and found them sound. It
did not check the sequencer's edge ordering, because the plan gave no state encoding. The
sequencer of the ROM bench closes the latch a whole phase before the precharge starts and moves
its word ring while no word line is up (design note ROM, Read pattern test), and rom_read holds
on the extracted cells at every corner and in all 40 samples.
