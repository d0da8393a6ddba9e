Design review findings
======================

The design was read five times for faults, once before any code was written, once as a set of five
cases on the surrogate and the paths, once after the surrogate, validation, SPEF and budget
sections had changed, once after the surrogate's core became a current-source model of the
drivers and receiver first stages, and once after the extreme search began to grow its window. Each finding below has its failing case, how serious it is, the fix in the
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
       in phase, with factors of -0.82 and -1.16 at ratio 0.7.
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
     - The window is set per corner, slew and ratio from quiet timing. The extremes are searched
       from 6 coarse skews, grown by two points a round while the best is on an end (at most 4
       rounds), then 5 bisection steps.
     - ``BenchSearch.*``, ``BenchFiguresWindow.*`` and ``BenchExtreme.*``, with the windows, the
       grown windows and the extremes of each corner in the reports. The path reference is not built (``unbuilt:spef_paths``).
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
     - The premise holds. The tt report has best factors of -0.82 and -1.16 for q_dffh at ratio 0.7,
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

Fourth reading: the driver basis
--------------------------------

The study in ``doc/surrogate.rst`` showed that neither regression linear in ``Cc`` reaches the
bound, so the surrogate's core became a current-source model of the drivers and the receivers'
first stages, with the regression taking up what the core leaves over. This reading took the whole
plan with that change. Most of these parts are not built yet, so the column on the right names the
issue that builds each fix or the pending row that holds it open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The model's own edge error reached the path reference and the writers. A q_dffh anti-phase
       edge placed 6.7 ps of skew late puts every reference run past the direct edge, 13 to 66 ps
       below the true worst, and a clock net whose modelled dip stays 10 mV above the threshold
       while the direct dip goes 10 mV below is written with a delay.
     - high
     - The path reference also runs at the direct extreme of the bench's counted search at the
       net's own slew and ratio and keeps the worst. A double edge at a clock or reset pin in the
       reference fails ``paths``. The writers keep the arc's measured worst dip error as a margin
       from a double edge.
     - Not built (``unbuilt:spef_paths``, ``case:path_reference_direct_extreme``). The worst dip
       error is carried in the model file by issue 19, and the study reports the edge position
       error of every delay arc (issue 17).
   * - F2
     - The glitch arcs had no working regression. With the victim held, the overlap of the victim's
       and the aggressors' transitions is zero, the weights sat at levels that a glitch reaches only
       on its flanks, and only the receiver end was fitted.
     - high
     - A glitch arc's alignment term is the overlap of the two aggressors' transitions, its samples
       are weighted around each end's peak, both ends are fitted apart, and a rank-deficient fit is
       an error naming the arc.
     - Issue 18, with a test of the rank-deficient fit. Not built (``unbuilt:surrogate``).
   * - F3
     - One table per pin could not hold DFFASRHQNx1's RESETN, which drives a stack onto the master
       node and a NAND with the node that drives the QN inverter. One brought-out stage either stops
       the finder, leaving rst_asr without a model, or drops one group's Miller charge.
     - high
     - A receiver pin is the set of groups that it drives, each with its own table, capacitances
       and port, summed at the pin. The reset net settles into the state that neither RESETN edge
       changes, and the finder stops on a side input that the measured edge would move.
     - Issue 17, with a unit test that expects two groups on RESETN. Not built
       (``unbuilt:surrogate``).
   * - F4
     - Slews between the characterised ones were never judged. Training and test slews were the
       same four, so the driver tables' blend across slew, which the writers use, was checked on
       current only.
     - medium
     - Three of each arc's 8 test points lie between the training slews, one in each interval (14,
       28 and 57 ps), each with its own quiet reference, and the grid gains a training slew where
       they miss.
     - The gate's part is not built (``unbuilt:surrogate``, ``case:test_slews_between_training``),
       and issue 20 places the test points. Issue 19 places the validation points the same way, and
       issue 17 tests the blend against a characterisation run at an intermediate slew.
   * - F5
     - CI's budget counted a characterisation run as one bench run. At the probe's cost of about
       320 bench runs of CPU per net and corner the build alone takes about 24 minutes and CI
       passes 60.
     - high
     - Runs are counted in bench-run units of CPU, the sum is recomputed with the characterisation
       at its measured CPU before the model enters CI, and CI prints the characterisation's CPU as
       an item of its own.
     - Issue 17 measures the characterisation in bench-run units, and issue 19 recomputes the sum
       before the fit enters CI. Not built (``unbuilt:surrogate``).

Fifth reading: the grown skew window
------------------------------------

The in-phase best of the flop and latch data nets could lie before the window, so the search grows
it (row W0). One reader took the plan with that change, the bench reports and the configuration.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W0
     - q_asr fall in phase at tt was reported as 53.4 ps at the window's start, against 44.6 ps at
       4.9 ps of skew.
     - high
     - The search grows the window while its best point lies on an end.
     - ``BenchExtreme.AsrFallInPhaseBestInsideItsSpanAtTT`` and
       ``BenchExtreme.DffhFallInPhaseBestInsideItsSpanAtSS``.
   * - W1
     - The study's grid, the validation and test points and the model stay on the window, so the
       grown part, where the best of q_asr fall at tt now lies, is never judged by the gate.
     - high
     - The surrogate's grid and test points cover each arc's searched span, with a test point in
       the grown part of every grown arc, and the model file keeps the span.
     - Not built (``unbuilt:surrogate``, ``case:searched_span``).
   * - W2
     - The writers look for a double-edge region inside the window only, so a region in the grown
       part would pass.
     - medium
     - The writers' double-edge test covers the searched span.
     - Not built (``unbuilt:spef_paths``, ``case:searched_span``).
   * - W3
     - A least a few ps after the earliest skew that the settling interval allows can leave the
       best coarse point on that skew, and a clamped growth point can repeat it.
     - medium
     - A best point on the earliest skew is bisected like any other, repeated skews are dropped,
       and only a result on that skew is an error.
     - ``BenchSearch.GrowthStopsAtTheEarliestSkew`` and
       ``BenchSearch.BestAtTheEarliestSkewIsError``.
   * - W4
     - A searched extreme can now cost 6 + 8 + 10 = 24 runs against the 16 that the plan's signoff
       budget counts per delay arc, and the q_dffh best factors quoted in the method move.
     - low
     - The surrogate gate's and the path reference's budgets count up to 24 runs per searched
       extreme. The method quotes the factors of the reports made with the grown search.
     - ``case:searched_span`` for the budgets, ``doc/method.rst`` for the factors.
   * - W5
     - The kit test covered tt only, while the largest misses were at ss.
     - low
     - A second kit test runs q_dffh fall in phase at ss.
     - ``BenchExtreme.DffhFallInPhaseBestInsideItsSpanAtSS``.
