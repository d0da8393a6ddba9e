Design review findings
======================

The plan was read by three reviewers before any code was written, and a second review of the plan
was filed later as an issue. This table gives each finding with its failing case, how serious it is,
what we did, and the test, run or pending row that covers it. Test names are GoogleTest names run by
``ctest``. "tt report" means ``doc/results/tt.md``, made by ``kaptra bench --report doc/results``.

First review
------------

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
     - Written allocation of 4 grounded, 2 quiet and 6 coupled runs per delay arc; the ``k = 1`` line
       moves to validation.
     - Not built: ``unbuilt:surrogate``. The tt report gives the ``k = 1`` offset from the line
       (0.14 to 1.75 ps).
   * - O2
     - A flipped skew sign fits the flipped data, and the sense check is symmetric in skew.
     - high
     - Row ``bench_skew`` compares the skew measured at the input crossings with the request.
     - ``bench_skew`` in signoff, fault ``skew_sign_flipped``,
       ``BenchChecks.MeasuredSkewFollowsRequestedSkew``, ``BenchDeck.AggressorCrossingFollowsSkewOnEveryArc``.
   * - O3
     - The arc whose factor exceeds 2 is the one left out, so the clamp fault is never judged.
     - high
     - ``sf_equivalence`` on every delay arc from direct runs, with separate coefficients on each
       side of the edge.
     - Not built: ``unbuilt:surrogate`` and ``fault:sf_clamp``. The tt report has ``k`` worst of
       2.47 to 3.63, so such arcs exist.
   * - O4
     - A best factor of -0.46 makes the grounded capacitance negative above ratio 0.68, and ngspice
       stops.
     - high
     - ``k`` is never clamped; the node capacitance is computed before a grounded deck is written,
       and a non-positive point is listed, not simulated.
     - ``BenchFiguresGrounded.ZeroAtRatioPointEightAndKMinusQuarter``,
       ``BenchDeck.GroundedAtZeroNodeCapacitanceRefused``; the tt report lists q_dffh rise and fall
       in phase (``k`` of -0.80 and -0.94 at ratio 0.7).
   * - O5
     - With INVx1 and 500 um wires equation 10 reads about 41% high.
     - medium
     - INVx8 stages with about 1.5 mm of M2.
     - Not built: ``unbuilt:ring``.
   * - L1
     - The last crossing turns a double clock edge into a long delay, and an early in-phase crossing
       makes the min delay optimistic.
     - high
     - First and last crossings and their count are kept; max arcs take the last and min arcs the
       first; a second crossing on a clock or reset pin is a functional failure with no delay.
     - ``BenchMeasure.SecondCrossingOnClockPinIsFailure``, ``BenchMeasure.SecondCrossingOnDataNetPicksByArc``,
       ``BenchChecks.CrossingsAndDelayMatchNgspiceMeas``; the tt report lists three clk_icg
       rise anti-phase failures between 19.9 and 26.6 ps.
   * - L2
     - The extremes lie between grid points and the edge moves out of a window fixed for all corners.
     - high
     - The window is set per corner, slew and ratio from quiet timing, and the extremes are searched
       with 6 coarse skews and 5 bisection steps.
     - ``BenchSearch.*``, ``BenchFiguresWindow.*``; the windows and extremes of each corner in
       ``doc/results``. The path reference part is not built (``unbuilt:spef_paths``).
   * - L3
     - A left-out arc lets the accuracy figures pass over the rest.
     - medium
     - The count of left-out arcs is printed and the SPEF writer stops on a missing arc.
     - Not built: ``unbuilt:surrogate``, ``unbuilt:spef_paths``.
   * - L4
     - The unsigned peak with the driver removed cannot see a swapped sense or end.
     - high
     - The peak is signed and its direction is part of ``bench_sense``; a slow-ramp run with the
       driver in place is checked against ``R_on Cc Vdd / t_ramp`` with the far end above the near end.
     - ``BenchChecks.GlitchWithoutDriverMatchesChargeDivider``,
       ``BenchChecks.GlitchWithDriverMatchesOnResistance``, ``BenchFiguresSense.GlitchPeakPointsTowardAggressors``.
   * - L5
     - The cache key missed signoff's included files, so a second run never read signoff's header.
     - high
     - The key covers the deck with every include expanded, the OSDI bytes, the ``.spiceinit`` and the
       ngspice version; signoff's bench bypasses the cache; entries hold raw waveforms.
     - ``SpiceRunner.IncludedFileChangesKey``, ``SpiceCache.*``; ``kaptra check`` runs with the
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
     - ``make models`` builds the library, CI rebuilds a one-cell sample.
     - Not built: ``unbuilt:liberty``.
   * - B4
     - A ring of 1,750 um wires took 27 s at a 1 ps step.
     - low
     - The step is scaled to the stage delay and checked once at half the step.
     - Not built: ``unbuilt:ring``.
   * - B5
     - "Under 60 minutes" did not follow from the parts.
     - medium
     - The budget adds the items at ss speed on two cores.
     - CI log; the closing note of each issue gives the measured time.

Second review
-------------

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
     - not built yet, listed
     - The premise holds. In the tt report the clk_icg rise anti-phase search found double edges at
       19.9, 22.1 and 26.6 ps, and its worst delay (64.4 ps at 19.4 ps) lies at the edge of that
       region. The bench writes such points as failures. The model and SPEF parts must hold the
       region, return a failure inside it and stop the SPEF writer (``case:double_edge_in_model``).
   * - 2
     - ``sf_equivalence`` checks its own direct factor, not the factor the model delivers.
     - not built yet, listed
     - The rule goes with the surrogate: the grounded deck runs with the model file's factor for
       every written arc (``case:delivered_switch_factor``).
   * - 3
     - Max paths on the worst SPEF alone make launch and capture clocks late together.
     - not built yet, listed
     - The paths part must load worst and best SPEF in one on-chip-variation analysis with no
       common-path credit for crosstalk and compare a setup and a hold slack with ngspice
       (``case:launch_capture_extremes``).
   * - 4
     - Eight test points can lie on only two slew and ratio pairs.
     - not built yet, listed
     - Test points must spread over at least eight pairs, each with its own quiet run, counted in the
       budget (``case:test_point_spread``).
   * - 5
     - A strongly coupled net stops the best SPEF, so the design gets no min paths.
     - not built yet, listed
     - The premise holds. The tt report has best factors of -0.80 and -0.94 for q_dffh at ratio 0.7,
       where ``1 - 0.7 (1 - k)`` is negative, and no grounded run was made there. The paths part must
       still give min analysis for such a net (``case:negative_best_factor``).
