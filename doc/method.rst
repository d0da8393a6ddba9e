Coupled-net benches
===================

Each net of ``config/nets.toml`` is simulated as a victim line between two aggressor lines on one
routing layer. The victim is driven by a real kit cell whose input sees a straight ramp, and it is
loaded at its far end by real flip-flop pins. Every aggressor line has its own BUFx4f driver and its
own input ramp. The deck template is ``decks/coupled_net.sp``, and ``src/bench/deck.cpp`` fills it in.

Lines and wire values
---------------------

A line is cut into N equal segments. A segment is a series resistor with half its ground capacitance
at each end, and a coupling capacitor joins each victim node to the node beside it on each aggressor
line, half of ``Cc`` to each side. ``Cc = rho Cint L`` and the victim keeps ``(1 - rho) Cint L`` to
ground, so its total capacitance stays ``Cint L`` at every ratio. An aggressor line carries
``Cint L - Cc/2`` to ground besides its coupling to the victim.

The technology LEF on this machine has no ``RESISTANCE`` or ``CAPACITANCE`` on any routing layer, and
its reader stops with an error that names every layer. ``config/kit.toml`` therefore names the
platform's ``setRC.tcl`` as the wire source (M2: 46.23 ohm/um and 0.1845 fF/um), every report says
so, and ``kit:tech_lef_rc`` stays on ``signoff/pending``.

N comes from ``kaptra segments``, which doubles N from 2 and keeps the first N whose doubling moves
the quiet delay by less than 0.5%. At tt, 20 ps and ratio 0.7 the run gave N = 2 for both nets of
40 um. The coupled delays of the tt report at N = 2 lay within 1 ps of those at N = 16 in a run of
the same command with N set to 16.

Stimulus and settling
---------------------

Transients start with ``uic`` because a flip-flop load makes the operating point fail. Every deck
therefore applies a settling pulse first (the driver input rises at 10 ps and falls at 110 ps, and a
flop driver's data changes at 140 ps), so each storage cell holds a known state before the measured
ramp starts at 300 ps. Nothing is measured before the settling ends. The three lines start at the
levels that the settling leaves them at (``.ic``), because at ss the x1 flop could not charge a line
grounded at ``k`` near 3 from zero within the interval. The receiver must sit within 10% of the
supply of its start level when the edge starts, or when the aggressors start if that is earlier,
or the run stops with an error. A run whose aggressor ramps fall inside the settling interval cannot
be held to that, and ``kaptra check`` counts such runs in its log.

.. list-table::
   :header-rows: 1

   * - driver kind
     - measured edge
   * - gate (ICGx2 CLK to GCLK, ENA = 1, SE = 0)
     - the input makes the victim's edge, through the inversion if any
   * - flop (DFFHQNx1 CLK to QN)
     - the clock rises at 300 ps and the data set before it gives the edge

The deck sets ``abstol=1e-10``. With the default of 1 pA the held flip-flop collapsed the time step
after the settling pulse, and a grounded q_dffh run did not finish in minutes. On a quiet q_dffh deck
the two settings gave the same receiver crossing within 2 fs, and the raised value ran eight times
faster. The maximum step is 1 ps.

The aggressors' input slew is the victim's input slew in every delay case. In a glitch case the slew
axis is the aggressors' own slew.

Cases and measurements
----------------------

The cases are those of the architecture: quiet (aggressors held at the level they start from in the
matching switching case), in-phase, anti-phase, grounded with factor k, and glitch with the victim
held high or low. Skew is the aggressor input crossing minus the victim driver input crossing, both
at the Liberty input threshold, and in a glitch case the crossing of aggressor b minus that of a.

Thresholds, slew points and the derate are read from the SEQ RVT Liberty header of the corner. At
the receiver the bench records the first and the last crossing of the input threshold in the
direction of the edge, and their count. Anti-phase cases and their quiet reference take the last
crossing, in-phase cases and theirs the first. On a clock or reset pin a second crossing is a double
edge: the point is written as a functional failure with its arc, slew, ratio and skew, and gets no
delay. A signal that never crosses, an input that does not cross exactly once, or a receiver that has
not settled at the end of the run stops the step with an error naming the case.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - ``dd``
     - coupled delay minus the quiet delay of the same phase
   * - ``S``
     - ``(d_g(2) - d_g(0)) / (2 Cc)``
   * - ``k``
     - ``(d - d_g(0)) / (S Cc)``
   * - ``dCc/Cc``
     - ``dd / (S Cc)``, negative in phase
   * - glitch peak
     - signed excursion from the held level at the near and far end

A grounded deck is written only where ``Cint (1 - rho (1 - k))`` is positive. Elsewhere nothing is
simulated, and the report lists the arc, the ratio and the factor.

Skew window and extremes
------------------------

The window is set per corner, slew and ratio. The quiet run gives the time at which the victim
leaves its start level at the wire midpoint and the time at which it has settled at the receiver. A
run with the victim held at its start level and both aggressors switching at zero skew gives the
aggressor line's midpoint transition relative to its own input crossing. The window starts where the
aggressor transition ends before the victim's starts, and ends where it starts after the victim has
settled.

The extremes are searched over the window: six coarse skews, then five bisection steps of two runs
each, about 1 ps at the end. A double-edge point is never a candidate.

Signoff bench
-------------

``kaptra check`` is the ``benches`` bench of ``signoff/kaptra.toml``. At the corner that signoff
gives, it reads ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` in its own decks, checks the corner's
supply and temperature against ``config/kit.toml``, and runs with no cache. For every net and delay
edge it runs the quiet and timing references of both phases and a sweep of nine skews across each
phase's window, and for each glitch level a sweep over the configured aggressor skews.

.. list-table::
   :header-rows: 1

   * - figure
     - rule
   * - ``sense_violations``
     - delay edges whose anti-phase maximum is not above the in-phase maximum or whose in-phase
       minimum is not below the anti-phase minimum, plus glitch arcs whose largest peak does not
       point toward the aggressors' final level
   * - ``skew_err_ps``
     - largest difference between the skew measured at the input crossings and the requested skew,
       over every run whose aggressors switch

Job control
-----------

Jobs run on a pool of two workers, each with its own folder ``build/runs/wN`` and a ``.spiceinit``
with ``num_threads=1`` and the OSDI load. The cache key is the SHA-256 of the deck with every include
expanded, the OSDI library's hash, the ``.spiceinit`` text and the ngspice version. An entry holds the
raw waveform text, is written under a temporary name and renamed, and a garbled entry is an error.
A failed run is never cached. The runner also fails a run whose log has an ``Error`` line,
``Timestep too small`` or ``can't find model``, because ngspice runs on after the last with a
default element.

Rules for the parts still to be built
-------------------------------------

The surrogate, the SPEF writer and the path comparison are not built yet. The second review of the
plan gave these rules for them, and each stands on ``signoff/pending`` until its part exists.

* The model holds the double-edge region of every clock and reset arc and returns a failure inside
  it. Signoff checks the region's boundary against ngspice, and the SPEF writer stops on a net that
  can enter it. The clk_icg rise anti-phase arc has such a region at every corner (``doc/results``).
* ``sf_equivalence`` runs the grounded deck with the factor that the model file returns for every
  written arc, and compares it with the searched extreme. Only an arc that is not written uses the
  factor from its direct runs.
* Max paths take the worst SPEF for late edges and the best for early edges in one on-chip-variation
  analysis, with no common-path credit for crosstalk between different clock edges, and one setup
  and one hold slack are compared with ngspice.
* Each arc's test points spread over at least eight slew and ratio pairs, with the extremes and both
  sides of the edge, and each pair has its own simulated quiet reference, counted in the budget.
* A net whose best factor makes the grounded capacitance negative still gets min-path analysis.
  The q_dffh in-phase arcs are such nets at every corner (``k`` between -0.71 and -0.94 at ratio 0.7),
  and the paths bench includes one with its min paths.
