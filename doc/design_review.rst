Design review findings
======================

The design was read three times for faults, once before any code was written, once as a set of five
cases on the surrogate and the paths, and once after the surrogate, validation, SPEF and budget
sections had changed. Each finding below has its failing case, how serious it is, the fix in the
design, and the test, run or pending row that covers it. Test names are GoogleTest names run by
``ctest``. The reports ``doc/results/tt.md``, ``ss.md`` and ``ff.md`` are made by ``make reports``
and name the commit that made them.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - O1
     - Quiet and grounded references at two slews plus the corners of slew and ratio spend 15 runs
       before any skew.
     - high
     - A written allocation of 4 grounded, 2 quiet and 6 coupled runs per delay arc. The ``k = 1``
       line check moves to validation.
     - Not built as a model (``unbuilt:surrogate``). The surrogate study's allocations in
       ``config/surrogate.toml`` spend exactly 12 runs per arc
       (``SurrogateSettings.EveryAllocationUsesExactlyTheBudget``), and an arc over 12 fails
       (``SurrogateBudget.ThirteenRunsAreOverTwelve``). The tt report gives the ``k = 1`` offset from
       the line, 0.14 to 1.75 ps.
   * - O2
     - A flipped skew sign fits the flipped data, and the sense check is symmetric in skew.
     - high
     - The row ``bench_skew`` compares the skew measured at the input crossings with the request.
     - ``bench_skew`` in signoff with the fault ``skew_sign_flipped``,
       ``BenchChecks.MeasuredSkewFollowsRequestedSkew`` and
       ``BenchDeck.AggressorCrossingFollowsSkewOnEveryArc``.
   * - O3
     - The arc whose factor exceeds 2 is the one left out, so the clamp fault is never judged.
     - high
     - ``sf_equivalence`` is judged on every delay arc from its direct runs, and the model has
       separate coefficients on each side of the edge.
     - Not built (``unbuilt:surrogate``, ``fault:sf_clamp``). The tt report has worst factors of
       2.47 to 3.63, so such arcs exist.
   * - O4
     - A best factor of -0.46 makes the grounded capacitance negative above ratio 0.68, and ngspice
       stops.
     - high
     - The factor is never clamped. The node capacitance is computed before a grounded deck is
       written, and a point where it is not positive is listed instead of simulated.
     - ``BenchFiguresGrounded.ZeroAtRatioPointEightAndKMinusQuarter`` and
       ``BenchDeck.GroundedAtZeroNodeCapacitanceRefused``. The tt report lists q_dffh rise and fall
       in phase, with factors of -0.80 and -0.94 at ratio 0.7.
   * - O5
     - With INVx1 and 500 um wires equation 10 reads about 41% high.
     - medium
     - INVx8 stages with about 1.5 mm of M2.
     - Not built (``unbuilt:ring``).
   * - L1
     - The last crossing turns a double clock edge into a long delay, and an early in-phase crossing
       makes the min delay optimistic.
     - high
     - The first and last crossings and their count are kept. Max arcs take the last and min arcs
       the first, and a second crossing on a clock or reset pin is a functional failure with no
       delay.
     - ``BenchMeasure.SecondCrossingOnClockPinIsFailure``,
       ``BenchMeasure.SecondCrossingOnDataNetPicksByArc`` and
       ``BenchChecks.CrossingsAndDelayMatchNgspiceMeas``. The tt report lists three clk_icg rise
       anti-phase failures between 19.9 and 26.6 ps.
   * - L2
     - The extremes lie between grid points, and the edge moves out of a window fixed for all
       corners.
     - high
     - The window is set per corner, slew and ratio from quiet timing, and the extremes are searched
       with 6 coarse skews and 5 bisection steps.
     - ``BenchSearch.*`` and ``BenchFiguresWindow.*``, with the windows and extremes of each corner
       in the reports. The path reference is not built (``unbuilt:spef_paths``).
   * - L3
     - A left-out arc lets the accuracy figures pass over the rest.
     - medium
     - The count of left-out arcs is printed, and the SPEF writer stops on a missing arc.
     - Not built (``unbuilt:surrogate``, ``unbuilt:spef_paths``).
   * - L4
     - The unsigned peak with the driver removed cannot see a swapped sense or end.
     - high
     - The peak is signed and its direction is part of ``bench_sense``. A slow-ramp run with the
       driver in place is compared with ``R_on Cc Vdd / t_ramp``, and its far end must lie above the
       near end.
     - ``BenchChecks.GlitchWithoutDriverMatchesChargeDivider``,
       ``BenchChecks.GlitchWithDriverMatchesOnResistance`` and
       ``BenchFiguresSense.GlitchPeakPointsTowardAggressors``.
   * - L5
     - The cache key missed signoff's included files, so a second run never read signoff's header.
     - high
     - The key covers the deck with every include expanded, the OSDI bytes, the ``.spiceinit`` and
       the ngspice version. Signoff's bench runs without the cache, and entries hold raw waveforms.
     - ``SpiceRunner.IncludedFileChangesKey`` and ``SpiceCache.*``. ``kaptra check`` runs with the
       cache off.
   * - B1
     - As O1.
     - high
     - As O1.
     - As O1.
   * - B2
     - The CI sample was about 1,400 runs, not 600.
     - medium
     - An itemised count, printed by CI item by item.
     - ``.ci/run`` prints the run count and time of each signoff corner and the ctest time.
   * - B3
     - Liberty characterisation cannot fit a CI run.
     - medium
     - ``make models`` builds the library, and CI rebuilds a one-cell sample.
     - Not built (``unbuilt:liberty``).
   * - B4
     - A ring of 1,750 um wires took 27 s at a 1 ps step.
     - low
     - The step is scaled to the stage delay and checked once at half the step.
     - Not built (``unbuilt:ring``).
   * - B5
     - "Under 60 minutes" did not follow from the parts.
     - medium
     - The budget adds up the items at ss speed on two cores.
     - The CI log, and the closing note of each issue with its measured time.

Five cases on the surrogate and the paths
-----------------------------------------

Each case was taken to the shortest run that shows it where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 50

   * - case
     - failing case
     - state
     - what was run or done
   * - 1
     - The model and SPEF give ordinary delays where a clock net has a double edge.
     - not built, listed
     - The premise holds. In the tt report the clk_icg rise anti-phase search found double edges at
       19.9, 22.1 and 26.6 ps, and its worst delay (64.4 ps at 19.4 ps) lies at the edge of that
       region. The bench writes such points as failures. The model must hold the region and return
       a failure inside it, and the SPEF writer must stop (``case:double_edge_in_model``).
   * - 2
     - ``sf_equivalence`` checks its own direct factor, not the factor that the model delivers.
     - not built, listed
     - The grounded deck must run with the model file's factor for every written arc
       (``case:delivered_switch_factor``).
   * - 3
     - Max paths on the worst SPEF alone make the launch and capture clocks late together.
     - not built, listed
     - The paths part must load the worst and best SPEF in one on-chip-variation analysis with no
       common-path credit for crosstalk, and compare a setup and a hold slack with ngspice
       (``case:launch_capture_extremes``).
   * - 4
     - Eight test points can lie on only two slew and ratio pairs.
     - not built, listed
     - Test points must spread over at least eight pairs, each with its own quiet run, counted in
       the budget (``case:test_point_spread``).
   * - 5
     - A strongly coupled net stops the best SPEF, so the design gets no min paths.
     - not built, listed
     - The premise holds. The tt report has best factors of -0.80 and -0.94 for q_dffh at ratio 0.7,
       where ``1 - 0.7 (1 - k)`` is negative, and no grounded run was made there. The paths part
       must still give min analysis for such a net (``case:negative_best_factor``).

Third reading
-------------

This reading took the changed surrogate, validation, SPEF and budget sections together with the
locked limits, the sign-off command's help and the measured reports of the first two nets. The
figures quoted come from the committed reports.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - CI fits only the sampled nets and model files are not committed, so a timed design with other
       nets stops the SPEF writer and ``paths`` fails on every landing.
     - high
     - The design that CI times is built only from sampled nets, configured exactly as in the
       sample. A larger design is timed by ``make models`` outside CI, and its report is committed.
     - Not built (``unbuilt:spef_paths``, ``case:ci_design_from_sample``).
   * - R2
     - With clock reconvergence pessimism removal off, every hold check between two flops on one
       clock net is charged the net's whole crosstalk spread.
     - high
     - Setup is reported with the removal off, because launch and capture are different edges. Hold
       is reported with it on, and the ngspice hold reference uses one clock alignment.
     - Not built (``unbuilt:spef_paths``, ``case:hold_with_crpr``). The premise holds in the
       reports. The clk_icg rise spread between best and worst is 42.2 ps at tt (22.2 to 64.4 ps),
       65.6 ps at ss and 30.5 ps at ff.
   * - R3
     - The SDF came after the paths part that needs it. A net held at ``k = 0`` in the best SPEF
       gets min delays that are too high without it, because ``k = 0`` lies above its best factor.
     - high
     - The SDF writer is built with the SPEF and paths part.
     - Not built (``unbuilt:spef_paths``, ``case:sdf_with_spef``).
   * - R4
     - ``sf_equivalence`` could not fail on a best factor pushed out of reach, because no grounded
       run is made where the node capacitance is negative.
     - high
     - Where the factor cannot be grounded, the model's extreme delay is compared with the searched
       extreme directly, and a reach mismatch fails. Every delay arc is also judged at ratio 0.3,
       where any factor above -2.33 can be grounded.
     - Not built (``unbuilt:surrogate``, ``case:unreachable_best_factor``). The premise holds in the
       reports. Seven of the twelve in-phase arc and corner pairs at ratio 0.7 have no grounded run
       (two at tt, three at ss and two at ff).
   * - R5
     - One SPEF capacitance per net cannot carry both edges' factors.
     - medium
     - The SPEF carries the larger worst and the smaller best factor over the edges for loads and
       slews. Each victim net's delays are annotated per edge through SDF as min and max triples,
       and rise and fall arrivals are compared apart.
     - Not built (``unbuilt:spef_paths``, ``case:per_edge_sdf``). The premise holds in the ss report,
       where q_dffh has worst factors of 3.83 (rise) and 2.88 (fall).
   * - R6
     - The scalar basis had no run with the victim quiet and the aggressors switching, which its
       alignment term and skew window need, so it would spend 13 or 14 runs.
     - low
     - That run comes out of the six coupled runs, and the surrogate study weighs the scalar basis
       against the waveform basis.
     - The surrogate study's scalar basis spends its aggressors-only run out of its six coupled runs
       (1 aggressors-only, 3 centre and 2 corner runs in ``config/surrogate.toml``), and
       ``doc/surrogate.rst`` scores it against the waveform basis on the full sweep. The waveform
       basis was chosen.
