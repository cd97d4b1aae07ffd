Design review of the doubler tile
=================================

This is the project's table of the faults found in the plan of the tile, with their fixes and
the test or run that covers each. DR-1 to DR-7 come from the first review of the plan, which
worked each case by hand and with short schematic decks on the kit models. DR-8 and DR-9 come
from a second review that read the plan and the specification and simulated nothing. DR-9 has
since been shown with a probe deck on the kit's models; DR-8 needs the stage and waits for it.
No limit of the specification was changed for any of them.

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
     - The drive bench at all five corners, first on the stage schematic and then on the
       extracted stage (stage schematic block, then the stage layout).
   * - DR-2
     - Sources with a phase argument start the 90 and 270 degree coupling capacitors 0.57 V
       off their steady charge, and they settle with 10 kohm and 2 pF. A healthy stage then
       reads 17.5 dB of fundamental rejection over 30 to 40 ns.
     - serious
     - Each phase is a delay of phase/360 of the period, and figures are taken over whole
       periods after a stated settling time.
     - A unit test that runs the schematic drive deck and holds rejection above 60 dB in the
       first window (stage schematic block).
   * - DR-3
     - The drains alone give about 43 fF per side, so the tank sits near 7.7 GHz at code 0 and
       3.8 GHz at code 15, and tune_bottom fails by 1.4 GHz at every corner.
     - serious
     - A fixed differential cap_cmim of about 0.7 pF carries most of the tank capacitance, and
       the bank is sized on top of the measured rest.
     - The tune bench on the stage schematic at tt, slow and fast (stage schematic block).
   * - DR-4
     - The first CI budget came to 352 core-minutes, about 176 minutes on two cores.
     - serious
     - The budget is kept in core-minutes, under 100 in all, transients use a 5 ps maximum
       step, and settling is fixed at the source (DR-2), not by longer runs.
     - The timed whole run of signoff written into the quad's note at each block and held
       against the budget table of the architecture (this block: see the note on the quad
       and the guard ring).
   * - DR-5
     - Halving the 0 degree device from 10 to 5 fingers cannot be drawn in the common-centroid
       pattern, so the half_width fault would end in a generator error or an LVS short.
     - moderate
     - The fault ties half of the device's gate fingers to VSS in the generator, in both
       views. The row primitive takes a gate net for every finger, so the pattern stays legal.
     - ``tests/test_mos.py`` draws a row with fingers on VSS and reads their nets back from the
       GDS; the half_width fault entry, with LVS clean in the planted copy, comes with the
       stage layout.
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
     - A unit test of the resonance finder on an RLC with a known zero-phase frequency, with the
       load on (stage schematic block, with the tune bench).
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
       to. The mirror's cascode is self-biased through an rppd between the two gates. The
       mirror's own bench and the drive bench print the headroom VDD - V(IREF), and a project
       row of each fails it under 0.3 V at every corner and crossing.
     - The project row ``mirror_iref_headroom`` on the extracted mirror, at least 0.475 V at
       every corner in the signoff run of commit 8f81b2e (worst at slow), and the stage's
       iref_headroom row (stage schematic block). ``unbuilt:bench:drive`` carries the rule until
       the drive bench is built.

The first review also worked the push-push sign of the harmonics, the -3 dBm and 45 ohm budget,
the 1.249 dB network loss, the MIM corners, the cut_unit_cap fault, the ripple spur through the
supply path and a VDD-referenced bias leg, and the ROM's 10 ns phases, and found them sound. It
did not check the sequencer's edge ordering, because the plan gives no state encoding.
