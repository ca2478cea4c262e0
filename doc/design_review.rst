Design review
=============

The first review of the design worked concrete cases through it before any
code existed, and a second review read the design and the specification
without simulating. Each finding that held is kept here with the change it
led to and the test or run that now covers it. "Not built yet" means the part
is still on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Empty layers taken as solid planes: a met3 pair with nothing on met1
       or met2 got a met1 plane 1.05 um below, and Magic puts the victim 21%
       lower than that.
     - high
     - The far plane is the nearest layer beyond the adjacent one with a
       filling factor of at least 0.5, else the substrate or the open top.
     - ``Roles.NoLayersAtAll``, ``Roles.FarPlaneFromHalfFilling``,
       ``Planes.EtaZeroGivesThePlainSolve``,
       ``Extract.Met3PairOverEmptyMet1IsThePlainSolve``; row
       ``capacitance_median``
   * - R2
     - Strict diagonal dominance fails on rows shielded from ground by a
       plane, because the line rows then sum to zero.
     - high
     - Dominance is judged on line rows with the substrate and every plane as
       ground; plane rows need only a row sum of at least -1e-9 of the
       diagonal.
     - ``Field.PlaneBelowLinesKeepsLineRowsDominant``,
       ``FieldChecks.DominanceTakesPlanesAsGround``,
       ``FieldChecks.PlaneRowJustInsideAndJustPast``
   * - R3
     - Lateral coupling from the vertical permittivity is 27% above Magic's
       at minimum spacing.
     - high
     - Each metal level gets a permittivity between its lines set so that
       its minimum-spacing pair reproduces Magic's ``defaultsidewall``; these
       pairs are reported apart as calibration cases (see D1 for the second
       fitted value).
     - ``reports/capacitance.md`` and the stack report; row
       ``capacitance_median``; ``glitch_magic`` not built yet
   * - D1
     - A single lateral permittivity per level, set so the minimum-spacing
       pair matches Magic's sidewall figure, drops every line's fringe with
       it: an isolated met2 line came out 26% below Magic and the parallel
       family 16% below at the median (16.26% over 90 nets), failing the 10%
       limit.
     - high
     - Each line of li1 to met3 carries a sidewall shell half the minimum
       spacing wide, fitted on Magic's sidewall figure, and the rest of the
       level's band is fitted on the isolated line's area and perimeter
       figures. li1 keeps one value because its band would need about 17.
       met4 and met5 carry no case wire and are not fitted. The median is
       now 3.67% (4.19% over predicted nets).
     - ``Calibrate.KitLevelsReproduceMagicFigures``,
       ``Calibrate.ShellsSpanTheirBandAndTheGapAbove``,
       ``Calibrate.FittedRangeJustPastEachEnd``; row ``capacitance_median``;
       ``reports/stack.md``
   * - D2
     - The fitted values sit near the 2.5 to 8 range that stops the run
       (met3's band 7.77, its shells 2.56). Fitting met4 and met5 too put
       met4's band at 8.28 and met3's shells at 2.49 in a probe run, and a
       shell column reaching down to the level below put met3's band at
       8.04.
     - medium
     - The shells stop at the bottom of their level, and met4 and met5 are
       not fitted. The probe figures stand on ``signoff/pending`` as
       ``miss:stack:met4_met5``.
     - ``reports/stack.md``
   * - D3
     - On met3 at four times minimum spacing both parts of our total sit
       above Magic's, the middle line of three worst at +18.6%.
     - medium
     - None yet; each net past 10% is listed on ``signoff/pending``.
     - ``reports/capacitance.md``; the ``miss:capacitance`` rows
   * - D4
     - The unequal-density victim (4 met1 lines below, 16 met3 lines above
       a 40 um met2 line) comes out 13.4% below Magic with equation 5 as
       printed (ours 85.6 aF/um, Magic 98.9), past the specification's 10%.
       A 3D finite-volume solve of the same pattern, periodic, with the
       Magic-derived vertical permittivities, gives 99.99 aF/um (24.30 to
       ground, 75.69 to the crossings; 65.65 for the line alone), so Magic's
       total holds and ours is short. The crossings capture far more of the
       line's field than the filling factor of 0.22 allows: at a uniform
       permittivity of 4, met3 lines every 2.5 um leave the line 28.41
       aF/um to ground, where a solid met3 plane leaves 23.14.
     - high
     - delta_w is measured with our own 3D solver per geometry at five
       pitches and for an isolated crossing. At a 2.5 um met3 pitch over a
       met2 line the table gives eta = (0.30 + 2 x 0.801) / 2.5 = 0.76. The
       branch ``issue-3-crossings`` with the first attempt and its 3D probes
       did not survive. The unequal-density case waits for the filling factor
       in the extraction.
     - ``tech/sky130/crossing-extension.csv``; row ``crossing_table_point``;
       ``reports/filling-factor.md``
   * - F1
     - The eta fault hardly moves its row where the two etas sum to 1,
       because 1 - eta then only swaps the layers.
     - high
     - The unequal-density case has eta 0.10 below and 0.50 above, chosen
       from the table. The fault moves its victim by 37.5% in the blend;
       etas of 0.3 and 0.7 move it by 5.7%.
     - ``EtaShift.UnequalDensityVictimMovesPastTwentyPercent``,
       ``EtaShift.EtasSummingToOneMoveUnderTenPercent``; fault
       ``eta_swapped`` on row ``capacitance_unequal_density``
   * - F2
     - An empty adjacent layer hid the next one: a met3 line over met1 lines
       with met2 empty kept the substrate as its plane until met1 reached
       eta 0.5.
     - high
     - The near roles go to the nearest layers with lines over the run, each
       with its own eta; the far planes are the nearest layers beyond them
       with eta at least 0.5.
     - ``Roles.EmptyAdjacentLayerPassesItsRole``,
       ``Planes.NearBelowPassesOverAnEmptyLayer``; the predicted cells of
       met3 over met1 in ``reports/filling-factor-full.md``
   * - F3
     - Equation 3 with the objective's height over-shields the crossing
       extension, putting coupling to met1 crossings 25 to 44% low.
     - high
     - delta_w is measured at five pitches and interpolated in 1/s.
       Equation 3 and equation 5 as printed stand beside it in the report
       with their errors, and are used nowhere.
     - ``DeltaW.*``; row ``filling_factor_3d``; ``reports/filling-factor.md``
   * - F4
     - The 3D budget was ten times short.
     - high
     - Quarter cells with mirror walls, conjugate gradient with an
       incomplete Cholesky preconditioner in the grid's own order, at most
       1,000,000 unknowns. The cells take 190,000 to 400,000 unknowns and 17
       to 34 s for two right-hand sides at a grading of 0.15, and the
       flush-end cells up to 792,000 and 55 s. The table was computed once
       and committed; CI solves one point afresh and eight cells.
     - ``Field3.*``; row ``crossing_table_point``; the CI wall time
   * - F5
     - A crossing flush with the end of a run was counted as a mid-line
       crossing, and one just beyond the end as nothing.
     - medium
     - Effective widths are clipped to the run, and a line within delta_w
       beyond an end counts its overlap.
     - ``Filling.FlushWithAnEnd``, ``Filling.JustBeyondAnEndCountsItsOverlap``;
       the flush cells of ``reports/filling-factor.md``
   * - G1
     - The blend of equation 6 with the measured eta puts the total of a
       periodic crossing cell 5 to 10% above our 3D solve while its coupling
       to the crossings agrees within 5%, because the ground part comes out
       11 to 14% high. Over the twenty cells the median is 7.7%, against the
       5% the quasi-3D paper reports; met2 over met1 at a 2 um pitch misses
       at +10.0%.
     - medium
     - None yet. The cell stands on ``signoff/pending`` with its error, and
       the median row holds.
     - row ``filling_factor_3d``; ``reports/filling-factor-full.md``
   * - G2
     - A crossing flush with the end of a run couples 12 to 19% more in 3D
       than its clipped width gives, because the end face of the objective
       couples to it too.
     - low
     - None; within the specification's 20% for coupling.
     - the flush cells of ``reports/filling-factor-full.md``
   * - G3
     - Below the narrowest gap of the table the held delta_w can exceed half
       the gap, so neighbouring extensions overlap and eta is held up only
       by its clip at 1.
     - medium
     - The held value is capped at half the gap, where a periodic row fills
       its layer.
     - ``DeltaW.HeldValueCappedAtHalfTheGap``
   * - G4
     - In 3D a full-width layer drawn as a box rather than a plane leaves the
       line above it shielded from ground, with a dominance margin at
       round-off (R2 again).
     - low
     - A full-width layer is marked as a plane, whose row needs only a sum of
       at least -1e-9 of its diagonal.
     - ``Field3.PlaneAboveIsThePlaneSolve``, ``Field3.PlaneBelowIsThePlaneSolve``
   * - M1
     - The Magic netlist reader rejected ``C0 V VSUBS 8.48628f $ **FLOATING``,
       a valid ext2spice line for a net with nothing but substrate
       capacitance, so a lone wire could not be compared.
     - medium
     - A field that starts with ``$`` ends the line as a comment. A garbled
       value before the comment still fails.
     - ``MagicNetlistFixture.FloatingNetComment`` on Magic's own netlist of a
       lone met1 wire, ``MagicNetlist.GarbledBeforeComment``,
       ``MagicNetlist.GarbledLine``
   * - M2
     - A supply net drawn as two shields came back from Magic with the second
       piece named after its corner (``m2_56_0#``), which the reader refuses
       as no net of the case.
     - medium
     - Each further rect of a supply net is labelled ``VGND_2`` and so on and
       joined back after extraction, with the capacitors between pieces of
       one supply dropped. Signal nets keep one label, so a stray piece of a
       signal net still fails.
     - ``MagicRun.SupplyPiecesJoined``, ``MagicRun.CouplingBetweenPiecesDropped``,
       ``MagicRun.UnlabelledPieceFails``, ``MagicRun.PieceLabelTaken``
   * - M3
     - The stack calibration took 13.2 of the 13.3 s of ``xtalk sheets`` on
       the CI sample and ran again on every command.
     - medium
     - The fitted values are cached under ``build/cache/``, keyed by the
       SHA-256 of each kit file the stack reads, the calibration settings, the
       entry format and a digest of ``src/field`` and ``src/stack`` written at
       build time. A garbled, mismatched or out-of-range entry is recomputed.
     - ``CalibrationCache.*``, ``CalibrationKey.*``, ``SourceHash.Script``;
       ``xtalk sheets`` cold and warm in the closing note of the issue
   * - M4
     - The virtual ground ratio of equation 1 is not symmetric, because each
       line's coupling is divided by its own charge. A pair pruned from one
       side only would leave a coupling capacitor with one end.
     - medium
     - A pair pruned from either side is moved to ground on both, over the
       stretch where it was pruned, so every total is kept.
     - ``VirtualGround.PairPrunedFromOneSideIsGroundOnBoth``,
       ``VirtualGround.ShieldedCaseKeepsEveryTotal``
   * - M5
     - Magic puts no coupling across a grounded shield, while our 2D solve
       finds coupling over the open top worth up to 10.2% of a shielded net's
       total (outer aggressors see the victim at zeta 0.03 to 0.05, and each
       other at 0.02 to 0.03, all above the pruning ratio). The capacitance
       bench stopped on the first such net.
     - medium
     - The totals agree (shielded median 3.53%), so the bench counts these
       nets apart and reports the largest share. Magic cannot be the
       reference for coupling across a shield, which matters for the glitch
       row later. The 3D solver is to check it.
     - ``CapacitanceBench.CouplingWhereMagicHasNoneIsCounted``;
       ``reports/capacitance.md``
   * - M6
     - Equation 3 with the line's height over the substrate shields the
       fringe to ground far more than our 2D solver does: 44 to 73% low on
       met1 to met3 with one neighbour at 1, 2 and 4 times minimum spacing.
     - low
     - Equation 3 is printed for the record and used nowhere in the
       extraction, where the neighbours are in the solve itself.
     - ``Fringe.*``; ``reports/stack.md``
   * - H1
     - The unequal-density victim is +22.4% against Magic, past the
       specification's 10%, so row ``capacitance_unequal_density`` fails
       unfaulted and the eta fault cannot be judged. A 3D solve of the whole
       window with our fitted stack gives 3.960 fF: ours (4.241) is 7.1%
       above it and Magic (3.464) 12.5% below. The same 3D solve with the
       vertical permittivities alone gives 3.438 fF, within 0.8% of Magic.
       Magic couples one isolated crossing about 8 times less than our 3D
       table (33.9 against 290.3 aF for met2 over met1).
     - high
     - Decided: the row judges the victim against our 3D solve of its whole
       window, not against Magic, because Magic cannot judge how a
       multi-layer route splits its charge (T5). Magic's figure stands beside
       it in the report, and the victim stays on ``signoff/pending`` as a
       miss against Magic. The stack is not fitted to a crossing figure of
       Magic's, which would move every same-layer figure.
     - row ``capacitance_unequal_density`` (bench ``unequal_density``,
       ``reports/unequal-density.md``); fault ``eta_swapped``;
       ``UnequalDensity.*``
   * - H2
     - On the crossing family our totals sit above Magic's (median 7.0% over
       82 nets, 27 nets past 10%, worst +23.5%), for the reasons of H1.
     - medium
     - Each case past 10% stands on ``signoff/pending``. Row
       ``capacitance_median`` holds at 8.44% over all 310 nets (at 8d0dd27,
       with the wide parallel cases).
     - ``reports/capacitance.md``; the ``miss:capacitance:crs_*`` rows
   * - H3
     - A 3D solve of a whole case window at the crossings' grading (0.15
       from a 0.005 um corner) needs 6.4 million unknowns, past the
       1,000,000 limit.
     - low
     - The window is solved at a grading of 0.3 from a 0.01 um corner (908,000
       unknowns, charge against energy 0.82%). A scratch run at 0.25 moved
       the total by 0.21%.
     - ``Window3d.*``; ``reports/unequal-density.md``
   * - H4
     - A fault's copy at another path got no ccache hits, so its rebuild took
       2 min 50 s rather than about a minute.
     - low
     - ccache takes paths relative to the tree (``CCACHE_BASEDIR`` and
       ``CCACHE_NOHASHDIR`` in the Makefile and the fault's build), which
       brings the rebuild to about 6 s.
     - the build of fault ``eta_swapped``
   * - H5
     - An orthogonal wire of another layer that ends short of a wire cannot
       be held in that wire's cross-section.
     - low
     - It is left out of that wire's extraction and counted from its own
       side, where it crosses; each coupling is the mean of the two views.
     - ``ExtractCrossings.LineJustBeyondTheEndCountsItsOverlap``,
       ``ExtractCrossings.OneSidedCrossingIsWrittenInBothNetsAtHalf``
   * - R4
     - Interpolating delay across the alignment cliff gives 165 ps of error.
     - high
     - Last crossing, breaks found by bisection, no interpolation across a
       break.
     - ``FindBreaks.*``, ``Interpolate.NeverAcrossABreak``,
       ``Sweep.TableKeepsGridAndRefinedPointsApart``; the CI sweep, which
       finds the rising victim of par_met1_s2_l400_a1 pulled back at +112.5
       ps (544.9 ps to 390.3 ps) against a falling aggressor of 60 ps; row
       ``delay_fit``, whose first run found a second drop of 36 ps that one
       bisection had left behind (now ``FindBreaks.SecondJumpInTheHalfLeftBehind``)
   * - R5
     - The 10% capacitance median cannot carry a 5% delay bound against
       Magic's RC.
     - high
     - Two delay rows, and the prediction run once on Magic's capacitance.
       The coupling error of every crosstalk net is reported.
     - rows ``delay_fit`` and ``delay_magic`` with the prediction on Magic's
       capacitance in ``reports/reference.md``, where the model part stays
       within 0.05% and the two nets past a bound miss on extraction
   * - R6
     - Doubling every transistor length crashes ngspice on the
       special_nfet_01v8 bins, and a crash is no catch.
     - high
     - Double L only on nfet_01v8 and pfet_01v8_hvt.
     - ``KitTables.DoubledLengthDeckLoadsAndRuns``,
       ``KitTables.DoubledSpecialNfetStopsTheDeck``,
       ``KitTables.FaultPatchAppliesToTheReader``; fault
       ``driver_length_doubled`` on row ``kit_tables``, caught in
       ``signoff run`` at 109.3% on the extracted cells (commit 1ecd19b)
   * - R7
     - Fault copies run the unpatched binary through a copied build folder.
     - high
     - Each fault configures CMake afresh in a new folder of the copy.
     - faults ``eta_swapped`` and ``sdf_min_max_swapped``, each caught in
       ``signoff run``
   * - R8
     - The CI budget was three times too small.
     - high
     - One ngspice thread per run, the step set by measurement, counts
       re-planned.
     - ``Session`` issues ``set num_threads=1`` before every deck;
       ``reports/ngspice-cost.md``; CI wall time in each closing note
   * - R9
     - The SDF min/max swap is invisible to a row that reads only tables.
     - high
     - The delay rows read the SDF back at its stated aggressor slew.
     - fault ``sdf_min_max_swapped`` on row ``delay_fit``, which reads the
       slew from the SDF's header; ``Sdf.*`` round trips with every member
       different; ``delay_magic`` reads the same SDF back
   * - R10
     - An aggressor driven through a flop cannot be swept in slew.
     - medium
     - A PWL ramp drives the aggressor's near end.
     - ``Session.AlterSetsRampSlew``, ``DeckNgspice.QRisesAtTheLaunchEdge``
   * - R11
     - Icarus picks specify delays at compile time and clamps negatives.
     - medium
     - Compile three times with ``-T min``, ``typ`` and ``max``; list clamped
       nets.
     - not built yet
   * - R12
     - Failed ngspice runs were taken as good.
     - medium
     - Error, timestep and abort lines, and a short last time point, fail a
       run.
     - ``Session.TimestepTooSmallFails``, ``Session.PlotShortOfStopFails``,
       ``Session.FailureLines``, ``RunCache.FailedRunIsNeverStored``
   * - R13
     - Field refinement blows up past three halvings.
     - medium
     - At most two halvings and 400,000 unknowns; a solve that still fails
       stops its case with the figures.
     - ``Field.UnknownLimitStopsRefinement``,
       ``Field.FailsAfterLastHalving``
   * - R14
     - Worker memory grows 11 MB a run.
     - medium
     - Each plot is destroyed once measured.
     - ``Session.MemoryFlatWithDestroy`` (60 runs: 16.0 to 16.0 MB, and +18.5
       MB without); the sweep prints each worker's peak memory
   * - J1
     - A deck with the kit's models takes 6.4 to 11 s to load, past the 1 to
       7 s planned, while a 2.5 ns run takes 0.2 to 0.9 s at a 5 ps step.
     - medium
     - Each worker loads its deck once and reaches every point by alter. A
       net takes four workers, one per victim edge and aggressor direction.
     - ``reports/ngspice-cost.md``; the sweep's seconds per load and per run
   * - J2
     - A receiver clocked by the victim starts from the operating point
       (an edfxtp_1 CLK sat at 0.61 V), so it could flip at the launch.
     - medium
     - The third clock edge launches the measured edge, and the victim
       pulses once before it, so every receiver has captured its tied data.
     - ``Deck.ClockAndDataOfBothEdges``
   * - J3
     - With three bisection steps on a 178 ps grid, a steep but continuous
       slope (about 1.3 ps/ps) still differed by more than 25 ps at the end
       and was taken for a break.
     - medium
     - Five steps (5.6 ps), and a break stands only where the final pair
       still differs by more than 25 ps.
     - ``FindBreaks.SteepButContinuousIsNoBreak``; the CI sweep's tables
   * - J7
     - A second deck load in one libngspice instance runs far slower than
       the first: a cost measurement that loaded ten decks in one session
       was still parsing models after 19 minutes of CPU, where a fresh
       process loads in 6 to 10 s.
     - medium
     - Every load is a fresh process: one deck per sweep worker, and one
       worker per deck in the cost measurement.
     - ``reports/ngspice-cost.md``
   * - J8
     - The worst alignment was the worst sample of a 178 ps grid, so the true
       extremum could lie between samples: on the CI net the greatest delay
       of the falling victim at a 60 ps slew read 500.0 ps on the grid and
       506.1 ps after refinement.
     - medium
     - The worst sample is refined between its neighbours by four halvings
       of the bracket (11 ps), never across a break.
     - ``RefineWorst.*``; the CI sweep
   * - J4
     - libngspice reads a ``.spiceinit`` from the working folder or HOME, so
       a stray file would change a run silently. (The kit's start-up file
       here sets ``ngbehavior=hsa``, not two threads.)
     - low
     - None yet. Workers run in their own folders under ``build/runs``, and
       CI has an empty HOME.
     - none
   * - J5
     - A deck with no DC solution sat in the transient operating point for
       over 300 s with no error line.
     - medium
     - None yet; the session has no bound by count on the operating point.
     - none
   * - J6
     - A break seen at one aggressor slew and not at the other (the rising
       victim above at 60 and 300 ps) leaves two rows that cannot be
       interpolated between, since the break's position is carried in slew.
     - medium
     - None yet; the unseen-slew comparison needs a rule for it.
     - ``Interpolate.UnequalBreakCountsBetweenSlewsFail``
   * - S1
     - The cross-section cache was keyed by layer, widths and spacings only,
       so a run over a dense met1 plane could get the matrices of a run over
       the substrate, or the other way round.
     - high
     - The cache key is the whole cross-section: bands, every conductor box
       and every plane.
     - ``SectionCache.PlaneChangesTheKey``,
       ``SectionCache.BothOrdersGiveFreshResults``; the layout case needs
       the filling factor and waits for it
   * - S2
     - Once a held victim's glitch passes 50%, the last crossing gives false
       SDF min and max.
     - high
     - Min is measured at the receiver's first crossing, and a net whose
       held-victim glitch reaches 50% gets no SDF delay and is listed as a
       noise failure.
     - not built yet; the rule stands in the pending rows for delay and
       glitch
   * - S3
     - The Verilog view leaves out the crosstalk delay that appears at the
       driver pin.
     - medium
     - Write the driver's clock-to-output triples as specify data from the
       same runs, and compare clock-to-receiver arrival in Icarus with the
       reference stage delay.
     - not built yet; the rule stands in the pending row for Verilog
       specify
   * - S4
     - A wider ``delay_magic`` figure justified by the coupling spread would
       pass the very extraction error the row should catch.
     - high
     - ``delay_magic`` is held to 5% or 2 ps with no wider figure; a net
       that misses is left out and listed.
     - row ``delay_magic``; the ``miss:views`` rows of the two nets of
       par_met1_s1_l100_a2, which miss on extraction
   * - T7
     - Coupling in SPEF was one-sided. Five crossing cases of the CI sample
       carried a cap under one net only (0.036 to 0.061 fF), because each
       net's blend sees the other differently, and the mean was taken
       without moving ground, so crossing totals moved by up to 6.8%.
     - medium
     - Each node pair is written once, the same in both nets, as the mean
       of the two sides, and each net's ground caps take the difference in
       proportion, so no total moves. A ground that would turn negative
       stops the case with its figures.
     - ``SpefReciprocal.*``, ``SpefCheck.*``, and
       ``SpefReciprocal.CiSample``, which runs ``xtalk sheets`` and
       ``xtalk spef-check`` on every case of ``tests/cases/ci.list``
   * - T1
     - Delay cannot be read between slews: the rising opposite-direction
       break of the CI net sits at +112.5 ps for a 60 ps aggressor and is
       gone by 150 ps, so a blend of the 60 and 300 ps tables missed a run
       at 100 ps by 134.7 ps.
     - high
     - Delay is tabled at the swept slews only, and ``interpolate`` refuses
       any other slew. The SDF is written at 60 ps, which its header states.
       ``delay_fit`` judges alignments the tables never saw at every swept
       slew, and no point between slews.
     - ``Interpolate.NeverBetweenSlews``, ``Interpolate.SweptBreaksAtEachSlew``,
       ``DelayFit.*``; row ``delay_fit``
   * - T2
     - Three glitch slews cannot meet 25 mV between them: held high on the
       CI net a run at 150 ps gives 315.9 mV where linear interpolation
       between 60, 300 and 1000 ps gives 433.2 mV.
     - high
     - Glitch is tabled at 60, 100, 150, 200, 300, 600 and 1000 ps and read
       linearly in log glitch against log slew, never outside the table.
       The CI sweep reproduces 315.9 mV at 150 ps on its own grid point.
     - ``GlitchTable.*``, ``Sweep.GlitchTableOfAWorker``, ``MagicJudge.*``;
       row ``glitch_magic`` at 60 to 1000 ps with 80 and 450 ps between the
       table's slews
   * - T3
     - Quiet, same and opposite points shared one deck per victim edge, so
       a patch that grounds the coupling for the opposite case moved the
       same-direction worst too.
     - medium
     - Each victim edge and aggressor direction loads a deck of its own.
       The opposite deck carries one marker line in its coupling block,
       written by a function a patch can reach for that direction alone,
       and the run cache keys follow the deck text.
     - ``Deck.OppositeDirectionLoadsItsOwnDeck``; the CI sweep, where the
       same-direction workers took every point from the cache after the
       change; fault ``miller_factor_one`` on row ``delay_magic``
   * - T4
     - The CI budget missed work the design requires: about 204 runs a net,
       and a cold build of 5.5 minutes on 2 cores.
     - medium
     - Worst alignments are refined at the SDF's slew only, and the six CI
       nets take 1,001 runs in all (about 167 a net, 24 deck loads). The
       whole of CI is timed on 2 pinned cores in each closing note against
       the 45 minutes.
     - the sweep's run and deck-load counts; CI wall time in the closing
       note
   * - T5
     - Magic cannot judge how a multi-layer route splits its charge: its
       totals run 25 to 52% high at the median on lines with a full plane
       below, above or both, and it couples a narrow crossing about 8 times
       less than our 3D solve, so the unequal-density row failed unfaulted
       against it.
     - high
     - Row ``capacitance_unequal_density`` judges the victim against our 3D
       solve of its whole window, with Magic's figure beside it (H1), and
       FastCap2 checks our 3D solver on two crossings in CI.
     - row ``capacitance_unequal_density``; bench ``second_solver``
   * - T6
     - Wider wires read above Magic: in a random draw of 24 parallel cases
       with widths of one to three times minimum the median against Magic
       was 10.84% over 59 nets, every wider wire high. Magic grows a line by
       exactly its plate capacitance per um of width, while a field solve
       also grows its fringe and its sidewall coupling.
     - medium
     - No change to the stack. Our 2D solver and FastCap2 agree within 0.42%
       on an isolated met1 line in vacuum at one to five times minimum
       width, and both gain 3.2 aF/um from one to three times minimum where
       the plate figure gives 1.80. The parallel family carries wires of two
       and three times minimum width in CI, the draw is kept as a fixture
       for ``make full``, and each case with a net past 10% stands on
       ``signoff/pending``.
     - row ``width_second_solver``; ``WidthCheck.*``; row
       ``capacitance_median`` with the wider cases; the by-width table of
       ``reports/capacitance.md``;
       ``reports/random-parallel-7741/capacitance.md``
   * - T8
     - Magic's whole-ohm piece resistances move the reference: a 4.99 um
       met1 piece reads 4 ohm against 4.455 ohm from the sheet resistance,
       and the held-low glitch of the CI net moved by 8 mV.
     - medium
     - Each piece's resistance is the sheet resistance of Magic's
       technology file times its squares; ``ext2sim`` and ``extresist`` are
       not used.
     - ``MagicRc.*`` (4.455 ohm on met1 from the file's 125
       milliohm per square); bench ``reference``
   * - U1
     - A case with a bad driver cell or pin left a complete SPEF and no
       Verilog, because the pins were checked only when the Verilog was
       written.
     - medium
     - Every case of a list is read and its netlist made before the
       calibration and before any file is written. Each file is written
       under a temporary name and renamed, and a failed list says where it
       stopped and what it wrote.
     - ``CommandLine.BadDriverCellLeavesNoViews``,
       ``CommandLine.BadPinLeavesNoViews``
   * - U2
     - ``xtalk`` worked only from the checkout's root. Elsewhere it
       calibrated silently for 45 s, left a ``build/cache/`` behind and failed
       on the crossing table.
     - medium
     - Data files and default paths are taken from the tool's tree (the one
       holding the binary, else the source root it was built from) or from
       ``--data``, and the caches go to the tree's ``build/`` or ``--cache``.
       A path given on the command line is taken from the current folder.
     - ``CommandLine.SheetsRunFromAnotherFolder``,
       ``CommandLine.DefaultPathsLieInTheTree``,
       ``CommandLine.DataFolderWithoutTheTablesFails``,
       ``CommandLine.BinaryInACopyOfTheTreeReadsTheCopy``
   * - U3
     - A cold run printed nothing for 39 s, and the capacitance bench nothing
       for 2 min 51 s.
     - low
     - The calibration, every case of a list and every 3D solve print a
       progress line with counts on stderr. The longest silence of a cold
       capacitance bench is now the 3D window solve, about 35 s.
     - ``Calibrate.RealCalibrationColdThenWarm`` for the calibration; the 3D
       lines from runs only
   * - U4
     - Short or garbled inputs gave messages without their place: a case
       file line without its file and line, a short ``net`` line without the
       fields it lacks, an unknown layer without the layers taken, a folder
       error without its path.
     - low
     - Each message names the file and line, the missing fields, the layers
       taken, or the folder and what was being written.
     - ``LayoutCase.ShortLineNamesItsForm``,
       ``LayoutCase.SignalNetShortOfFieldsNamesThem``,
       ``LayoutCase.UnknownLayer``,
       ``CommandLine.GarbledCaseLinesFailWithTheirPlace``,
       ``CommandLine.CaseListLineThatIsNoCaseNameIsPlaced``
   * - U5
     - An edit of two numbers of the crossing table that kept its columns
       consistent was accepted.
     - medium
     - The header carries the SHA-256 of the column line and every data row,
       and the reader refuses rows that differ from it.
     - ``CrossingTable.ConsistentEditOfTwoNumbersFails``,
       ``CrossingTable.RowDigestLineFails``,
       ``CrossingTable.EditedColumnLineFails``
   * - U6
     - The isolated crossing cell stood its mirror walls 10 um out, where its
       mutual was still moving (55.1, 58.1 and 59.1 aF in vacuum at 5, 10 and
       20 um).
     - medium
     - The reach is doubled from 10 um until the mutual moves by less than
       1%. Every geometry settles at 40 um (moves of 0.36 to 0.79% from 20
       um), which raises the isolated delta_w by 2.1 to 4.1%, and the table
       was regenerated. 80 um would need 1.3 to 1.7 million unknowns.
     - ``ReachStudy.*``; row ``crossing_table_isolated_point``;
       ``reports/filling-factor.md``
   * - U7
     - The two nets of a pair see their coupling very differently near a
       wire's end: a crossing flush with the end of V in
       crs_met1_under_met2_n8_l40 couples 0.281 fF seen from A1 and 0.108 fF
       seen from V. The mean in SPEF hides the spread rather than removing
       it.
     - medium
     - None yet. On the two CI geometries the flush-end cells of the
       filling-factor bench put the blend's coupling to such a crossing 10.9
       and 12.5% under our 3D solve (G2).
     - the flush cells of ``reports/filling-factor-full.md``
   * - C1
     - The kit's plain netlists have no junction geometry or wiring
       capacitance, and their launch arcs ran faster than the kit's tables
       at 94 of 96 points (median 19.99%, dfrtp_4 alone 28.5%).
     - high
     - Every deck uses the six cells extracted from the kit's layout with
       capacitance alone, the netlist signoff simulates for
       ``parasitics = "c"``. Our own Magic extraction is cached by the
       hashes of its inputs, and the ngspice benches stop when it differs
       from ``$SIGNOFF_NETLIST``.
     - ``CellExtraction.*``, ``CellCompare.*``; row ``kit_tables`` at 10%
   * - C2
     - A kink of a delay curve, where the aggressor stops moving the victim,
       sat between two samples that the break search took for a slope and
       the bend rule's parabola did not see. On the extracted cells the
       table read 24.57 ps above the run a third of the way in, 1.2 times
       the ``delay_fit`` bound.
     - high
     - Each pair that no break divides and whose change exceeds the bound
       itself is halved, four passes at most, at every swept slew. The CI
       sweep takes 165 more runs, and ``delay_fit`` reads 0.30.
     - ``RefineSteep.*``; row ``delay_fit``
   * - V1
     - The SDF stated the clock's 20-80% time alone, and a clock buffer's
       longer-tailed edge of that time puts falling GCLK stages past 5%.
     - medium
     - Its note and the README name the linear ramp.
     - ``MagicReference.ClockSlewIsReadOnce``; bench ``crosstalk`` reads
       the note

Minor, with no change: Magic reports each piece's lumped resistance in whole
ohms, which is negligible on these routes and will be stated in the reference
report.
