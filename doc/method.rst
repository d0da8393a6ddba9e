Coupled-net benches
===================

Each net of ``config/nets.toml`` is simulated as a victim line between two aggressor lines on one
routing layer. The victim is driven by a real kit cell whose input sees a straight ramp, and it is
loaded at its far end by real flip-flop pins. Every aggressor line has its own BUFx4f driver and its
own input ramp. The deck template is ``decks/coupled_net.sp``, and ``src/bench/deck.cpp`` fills it in.

Nets
----

Eight nets cover every listed cell as a driver or a receiver. Every line is 40 um of M2, and the
aggressors are BUFx4f.

.. list-table::
   :header-rows: 1

   * - net
     - class
     - driver kind and measured arc
     - receivers, with their other pins
   * - ``clk_icg``
     - clock
     - gate: ICGx2 CLK to GCLK (ENA = 1, SE = 0)
     - 4 x DFFHQNx1 CLK (D = 0)
   * - ``q_dffh``
     - data
     - flop: DFFHQNx1 CLK rise to QN
     - DFFHQNx1 D (CLK pulsed, then low)
   * - ``clk_icg_mixed``
     - clock
     - gate: ICGx2 CLK to GCLK (ENA = 1, SE = 0)
     - CLK of DFFLQNx2, DHLx1, SDFHx1 (SE = 0) and DFFASRHQNx1 (SETN = RESETN = 1), D = 0
   * - ``q_dffl``
     - data
     - flop_fall: DFFLQNx2 CLK fall to QN
     - SDFHx1 D (SE = SI = 0, CLK pulsed)
   * - ``q_dhl``
     - data
     - latch: DHLx1 D to Q, CLK held high
     - DFFHQNx1 D (CLK pulsed)
   * - ``q_sdfh``
     - data
     - flop: SDFHx1 CLK rise to QN (SE = 0)
     - SDFHx1 SI (SE = 1, CLK pulsed) and ICGx2 ENA (SE = 0, CLK = 0)
   * - ``q_asr``
     - data
     - flop: DFFASRHQNx1 CLK rise to QN (SETN = RESETN = 1)
     - DFFASRHQNx1 D (CLK pulsed)
   * - ``rst_asr``
     - reset
     - gate: INVx2 A to Y
     - DFFASRHQNx1 RESETN (D = 0, SETN = 1, CLK pulsed)

``ASYNC_DFFHx1_ASAP7_75t_R`` is in neither the netlist nor the Liberty of the kit on this machine, so
DFFASRHQNx1 stands in for the asynchronous flop, and ``cell:ASYNC_DFFHx1_ASAP7_75t_R`` stays on
``signoff/pending``. Every configured pin is checked against the cell's ports before anything runs,
so a pin the cell lacks stops ``kaptra`` with an error naming the net, the cell and the pin, and a
cell the kit lacks stops it with an error naming the cell and the netlist.

Lines and wire values
---------------------

A line is cut into N equal segments. A segment is a series resistor with half its ground capacitance
at each end, and a coupling capacitor joins each victim node to the node beside it on each aggressor
line, half of ``Cc`` to each side. ``Cc = rho Cint L`` and the victim keeps ``(1 - rho) Cint L`` to
ground, so its total capacitance stays ``Cint L`` at every ratio. An aggressor line carries
``Cint L - Cc/2`` to ground besides its coupling to the victim.

The technology LEF on this machine has no ``RESISTANCE`` or ``CAPACITANCE`` on any routing layer, and
its reader stops with an error that names every such layer. ``config/kit.toml`` therefore names the
platform's ``setRC.tcl`` as the wire source. ``kaptra kit`` prints the values it read (M2 has
46.2311 ohm/um and 0.184542 fF/um) and the LEF reader's message, every report repeats that statement,
and ``kit:tech_lef_rc`` stays on ``signoff/pending``.

N comes from ``kaptra segments``, which doubles N from 2 and keeps the first N whose doubling moves
the quiet delay by less than 0.5%. The record of that run is ``doc/results/segments.md``, made by
``make segments``. On commit c903680 it gave N = 2 for every net of 40 um at tt, 20 ps and ratio 0.7,
except rst_asr, whose quiet delay moved by 0.63% from 2 to 4 segments and which takes N = 4.

The kit is selected by name in ``config/kit.toml``. Every path there is written with ``{kit}``, and
the netlist with ``{flavour}`` as well, so a name that is not on the machine stops ``kaptra`` with
an error naming it, and the flavour must match the suffix of every configured cell.

Stimulus and settling
---------------------

Transients start with ``uic`` because a flip-flop load makes the operating point fail. Every deck
therefore settles the net first, so each storage cell on it, in the driver and in the receivers,
holds a known state before the measured ramp starts at 450 ps. The events follow each other with
10 ps ramps.

.. list-table::
   :header-rows: 1

   * - time (ps)
     - event
   * - 10
     - the driver input leaves the level it holds before the measured edge
   * - 110
     - the driver input comes back, so the net has made both edges
   * - 140
     - a flop driver's data moves to the level that the measured edge launches
   * - 250 to 350
     - each receiver pin marked ``pulse`` (a data receiver's CLK) is pulsed and captures the net
   * - 450
     - the measured ramp starts

The driver input pulse gives every receiver on a clock net a rising and a falling edge, so a flop of
either edge captures its tied data and a latch passes it. A flop driver's clock makes its capturing
edge first (a rising flop starts low, a falling one starts high). On a data net the receivers are
clocked by their own pulsed CLK, which captures the net's start level. The reset receiver of
``rst_asr`` captures D = 0, so it stays in the reset state and neither RESETN edge changes it. The
driver basis needs that, because a first stage's side inputs must hold through the measured edge.

The receivers' pulse is as wide as the driver's, 100 ps, because a 50 ps pulse at ss is shorter than
DFFASRHQNx1's minimum pulse width (60 ps in the kit's ss table) and left it reset. It starts at
250 ps because at ss the q_dhl net, driven through the DHLx1 latch, had not reached its start level
when a receiver clocked at 200 ps captured it. Both were seen in ngspice runs of the quiet decks at
ss with the receivers' outputs probed. ``BenchSettling`` in the unit tests runs those decks at the
three corners and checks every receiver's output before the edge.

The latch driver of ``q_dhl`` is the one exception. A DHLx1 input pulse leaves the middle node of an
input stack charging through a pass transistor in subthreshold (``N_M2_d`` at 518 mV and rising at
87 mV/ns at 450 ps at tt after a rising D, ``N_M10_d`` falling at 85 mV/ns after a falling one), so
the D to Q delay kept creeping with the edge time, from 56.77 ps at 450 ps to 57.03 ps at 5.45 ns in
the lumped-load deck at tt. Any pulse on D restarts that climb. The q_dhl decks therefore hold D at
its start level from the beginning, with no pulse, and start from ngspice's operating point instead
of ``uic``, with ``itl1=1000`` because 100 iterations did not converge with the DFFHQNx1 receiver at
ff in 4 of 30 sample decks. The delay is then 57.29 ps at every edge time. Every other deck keeps the
settling above, with the same text as before. ``BenchSettling`` also runs each driver arc of the
kit-table step at its edge time and 1 ns later and fails where the delay moves by more than 0.1 ps.
The flip-flops have nodes of the same kind (the middle of a PMOS stack drifting toward ground,
``N_M14_d`` of DFFHQNx1 at 93 mV/ns at tt), which move their QN fall delays by 0.21 ps (q_dffh),
0.29 ps (q_sdfh) and 0.44 ps (q_asr) at ss for a 1 ns later edge, and those three cases are listed
misses in the unit tests. At tt and ff they stay within 0.1 ps.

.. list-table::
   :header-rows: 1

   * - driver kind
     - measured edge
   * - gate (ICGx2, INVx2)
     - the input makes the victim's edge, through the inversion if any
   * - flop (DFFHQNx1, SDFHx1, DFFASRHQNx1)
     - the clock rises at 450 ps and launches the data set at 140 ps
   * - flop_fall (DFFLQNx2)
     - the clock falls at 450 ps and launches the data set at 140 ps
   * - latch (DHLx1)
     - the enable pin is held at its transparent level, and the edge starts at D

The three lines start at the levels that the settling leaves them at (``.ic``), because at ss the x1
flop could not charge a line grounded at ``k`` near 3 from zero within the interval. The receiver
must sit within 10% of the supply of its start level when the edge starts, or when the aggressors
start if that is earlier, or the run stops with an error. That check holds for every run. A skew
window whose start would place the aggressor ramps before the receivers' pulse has ended is moved
later, and the report lists it. A run that starts the aggressors before the driver's data has
settled (150 ps) stops with an error.

The deck raises ``abstol`` from 1 pA to 0.1 nA. With the default the held flip-flop collapsed the time
step after the settling pulse, and a grounded q_dffh run did not finish. The maximum step is 1 ps.

The aggressors' input slew is the victim's input slew in every delay case. In a glitch case the slew
axis is the aggressors' own slew.

Cases and measurements
----------------------

Four kinds of case are run. A quiet case holds the aggressors at the level they start from in the
coupled case of the same phase. In-phase and anti-phase cases switch both aggressors with or against
the victim at a given skew. A grounded case moves every coupling capacitor of the victim to ground
and scales it by a factor ``k``. A glitch case holds the victim high or low and switches the
aggressors against it. Skew is the aggressor input crossing minus the victim driver input crossing,
both at the Liberty input threshold, and in a glitch case the crossing of aggressor b minus that of
a. Each kind has its own factory in ``src/bench/case.h``.

Thresholds, slew points and the derate are read from the SEQ RVT Liberty header of the corner. At
the receiver the bench records the first and the last crossing of the input threshold in the
direction of the edge, and their count. Anti-phase cases and their quiet reference take the last
crossing, and in-phase cases and theirs the first. On a clock or reset pin a second crossing is a
double edge. Such a point is written as a functional failure with its arc, slew, ratio and skew, and
gets no delay. The reports list only the double-edge points that the search ran. At tt the fall
anti-phase arcs of clk_icg, clk_icg_mixed and rst_asr also cross twice just past their worst skew,
where the search ran no point. A signal that never crosses, an input that does not cross exactly
once, or a receiver that has not settled at the end of the run stops the step with an error naming
the case.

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

The extremes are searched from six coarse skews spread over the window. The window is only where the
search starts. On the flop and latch data nets an in-phase aggressor that switches before the window
leaves a glitch toward the final level that has not decayed when the victim starts, so the least
delay can lie before the window's start. While the best coarse point is the first or the last, the
search adds two more points beyond it at the coarse spacing, for at most four rounds
(``search.growth``), and never places aggressor ramps inside the settling interval. Five bisection
steps of two runs each then close in on the best point between its neighbours, about 1 ps at the
end. A best point that is still on an end after the last round, or that lies at the earliest skew
the settling interval allows, stops the step with an error naming the arc. A double-edge point is
never a candidate. The reports list every window that the search grew. The signoff sweep and the
study's grid stay on the window itself.

Records
-------

The steps hand each other records with named fields. An arc record (``ArcRecord``) holds one phase
of a victim edge: its quiet reference, its timing run, its window, every coupled run of its sweep or
search, the span that its search covered, its extreme and the grounded run at its factor. An edge
record holds both arcs of an edge with the grounded references that they share, and gives the
sensitivity, the factors and ``dCc/Cc``.
A glitch record holds one held level's sweep. Jobs from many records go to the pool together, and
each result lands in the field that asked for it. The report, the signoff sweep and the surrogate
read the same records.

Signoff bench
-------------

``kaptra check`` is the ``benches`` bench of ``signoff/kaptra.toml``. At the corner that signoff
gives, it reads ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` in its own decks, checks the corner's
supply and temperature against ``config/kit.toml``, and runs with no cache. It samples a fixed list
of nets, one of each class (``[check] nets`` in ``config/bench.toml``: clk_icg, q_dffh and rst_asr),
so the reset class and its double-edge rule are signed off at every corner. For every sampled net and
delay edge it runs the quiet and timing references of both phases and a sweep of nine skews across each
phase's window, and for each glitch level a sweep over the configured aggressor skews.

.. list-table::
   :header-rows: 1

   * - figure
     - rule
   * - ``sense_violations``
     - Delay edges whose anti-phase maximum is not above the in-phase maximum or whose in-phase
       minimum is not below the anti-phase minimum, and glitch arcs whose larger peak does not
       point toward the aggressors' final level.
   * - ``skew_err_ps``
     - The largest difference between the skew measured at the input crossings and the requested
       skew, over every run whose aggressors switch.

Job control
-----------

Jobs run on a pool of two workers, each with its own folder ``build/runs/wN`` and a ``.spiceinit``
with ``num_threads=1`` and the OSDI load. The cache key is the SHA-256 of the deck with every include
expanded, the OSDI library's hash, the ``.spiceinit`` text and the ngspice version. An entry holds the
raw waveform text with a SHA-256 of that text in its header, which is checked on every read, so an
entry changed in place is an error that names it. Entries are written under a temporary name and
renamed. A failed run is never cached. The runner also fails a run whose log has an ``Error`` line,
``Timestep too small`` or ``can't find model``, because ngspice runs on after those with a default
element. When two jobs of a batch fail, the error of the one that comes first in the batch is
reported. On SIGINT or SIGTERM the runner stops its ngspice children before ``kaptra`` exits.

Driver arcs beside the kit's tables
-----------------------------------

A wrong pin, edge or sense in a driver kind would still give a plausible delay, so every driver arc
is also compared with the kit's own tables. ``decks/lumped_load.sp`` drives the driver cell with the
same stimulus as the coupled deck and loads its output with one capacitor, the line's ``Cint L`` plus
the Liberty pin capacitance of every receiver copy (rise or fall capacitance by the edge). Delay from
the input threshold to the output threshold and the output transition are measured at the configured
slew (20 ps), and compared with the NLDM table of the same arc in the corner's SEQ or INVBUF RVT
Liberty (``liberty_tables`` in ``config/kit.toml``), interpolated bilinearly at that slew and load.
The arc is found by its related pin, its input edge, its output edge and sense, and the ``when``
condition that the driver's ties make true. An arc that the Liberty does not have at that edge stops
the step with an error naming it, which is what catches a flop configured on the wrong clock edge.
A load or slew outside the table's index is extrapolated from the last interval and marked so.

The figure is the median of the absolute delay and transition errors over the 16 driver arcs of a
corner, and it must be at most 25%. ``kaptra kit-tables`` prints every arc with its errors and the
median, and exits with an error when a corner misses. ``make test`` runs it at the three corners,
so CI fails on a miss, and ``kaptra bench`` adds the same table to each corner's report. Nothing from
the kit's tables is written into any model.

Reports
-------

``kaptra bench`` writes each corner's report and CSV under ``build/results/CORNER/``. The committed
copies in ``doc/results/`` are written only by ``make reports``. The first line of a report names
the command, the commit, the ngspice release and the worker count, and says how many ngspice runs
were simulated for it and how many results came from cache entries made earlier.

Netlist preparation
-------------------

The kit's netlist is written for HSPICE, so each device instance is renamed to start with ``N`` and
loses its ``W=`` for BSIM-CMG under OSDI. Only the cells that a deck uses are copied, with their
``PM_`` parasitic subcircuits, because ngspice reads a whole library far slower than the few cells
that a deck needs. ``scripts/netlist_benchmark.sh`` runs the same INVx1 deck five times with every
cell of the kit prepared and five times with INVx1 alone, and prints the medians. On commit d97d7b4
it printed ``whole kit 0.183 s, prepared cells 0.020 s, ratio 9.3``. The ratio moves with the load
of the machine, so it is a benchmark and not a test.

Rules for the parts still to be built
-------------------------------------

The surrogate, the ring oscillator, the Liberty, the SPEF and SDF writers and the path comparison
are not built yet. These rules for them came out of the design readings, and each stands on
``signoff/pending`` until its part exists.

* The model holds the double-edge region of every clock and reset arc and returns a failure inside
  it. Signoff checks the region's boundary against ngspice, and the SPEF writer stops on a net that
  can enter it. The anti-phase arcs of clk_icg, clk_icg_mixed and rst_asr have such a region, the rise
  arcs at every corner and the fall arcs at least at tt and ff.
* ``sf_equivalence`` runs the grounded deck with the factor that the model file returns for every
  written arc, and compares it with the searched extreme. Only an arc that is not written uses the
  factor from its direct runs. Where a factor cannot be grounded, the model's extreme delay is
  compared with the searched one directly, and every delay arc is also judged at ratio 0.3.
* Setup is reported without clock reconvergence pessimism removal, with the worst SPEF for late and
  the best for early edges in one on-chip-variation analysis. Hold is reported with the removal on,
  and its ngspice reference uses one clock alignment for launch and capture.
* Each arc's test points spread over at least eight slew and ratio pairs, with the extremes and both
  sides of the edge, and each pair has its own simulated quiet reference, counted in the budget.
* A net whose best factor makes the grounded capacitance negative is written at ``k = 0`` in the best
  SPEF and gets its min delays from the SDF, which is built with the SPEF. The q_dffh in-phase arcs
  are such nets at every corner (``k`` from -0.71, ff rise, to -1.39, ss fall, at ratio 0.7).
* The SPEF carries the larger worst and the smaller best factor over a net's edges, and each edge's
  delays go through SDF as min and max triples.
* The design that CI times uses only the sampled nets, configured as in the sample.
* The surrogate's grid, validation and test points and model file cover each arc's searched span,
  with a test point in the grown part of every grown arc, and the writers look for a double-edge
  region over that span. A searched extreme is budgeted at up to 24 runs (6 coarse, 8 grown and 10
  bisection).

Surrogate study
---------------

``kaptra sweep`` runs the same benches over the whole axes grid (4 slews, 4 ratios and 9 skews per delay
arc, each slew and ratio with its own references), searches the extremes and steps the skew at 2 ps
across each edge at four slew and ratio pairs. ``kaptra study`` fits the two candidate surrogate bases
from at most 12 runs per arc and scores them against that sweep. The bases, their allocation of runs,
the scores and the chosen basis are in ``doc/surrogate.rst``.
