Surrogate study
===============

Chosen basis
------------

The driver basis's core, a current-source model of the drivers and the receivers' first stages
solved on the bench's lines, now scores far better than both regressions from six runs per net. Over
every arc class of clk_icg and q_dffh at tt and ss its median delay change error is 0.02 to 0.40 of
the bound and its worst on the clock arcs and the in-phase data arcs 0.30 to 1.28, against medians of
0.09 to 1.35 for the waveform basis, and it misses 0 to 54 points per arc class and corner where the
waveform basis misses 38 to 214. Its worst glitch error is within 10 mV except on q_dffh held low (12.1 mV at tt, 22.9 mV at
ss), q_sdfh held low (12.7 mV) and q_dhl held high (30.4 mV). The anti-phase data arcs still miss at their edge by up to 57 times
the bound. The regression on the core, the edge placement and the final choice of basis are the next
issue, so the text below on the two regressions stands as it was written when they were the candidates.

Before the core, we recommended the **waveform basis** for the model. It rebuilds the receiver waveform from a quiet
run and two noise runs per slew, so delay, slew, the edge and the double-edge region of a clock arc all
come from the bench's own crossing rules. On the full direct sweep of clk_icg and q_dffh at tt and ss
its median delay change error is 0.09 to 1.35 of the bound (scalar 0.85 to 4.96), its worst glitch
error is 10.9 mV (scalar 99.7 mV), and the edges that it pairs with direct ones lie within 0.0 to
11.3 ps of skew of them (the scalar basis has no edge at all). It also has 4 edges with no direct one
(two on clk_icg rise anti-phase at tt, 40 ps and 0.5, and one on q_dffh fall anti-phase at 80 ps and
0.85 at each corner). It disagrees with ngspice on a double edge at 4 to 6 points per anti-phase clock
arc and corner (scalar 8 to 37), and on the crossing count at 15 to 29 points per q_dffh anti-phase
arc and corner (scalar 55 to 102). It misses fewer points than the scalar basis on
every arc class and corner. The scalar basis scores better only on some figures of the q_dffh
anti-phase arcs: the worst slew change error at both edges and corners (21.96 against 41.06 on rise at
ss, for example), the median delay change error of fall at ss (0.85 against 1.35) and its worst at tt
(18.75 against 20.06).

Neither basis is good enough yet. Every delay arc of both nets misses the bound
``max(5% of the change, 2 ps)`` at some points of the sweep, on the delay or the slew change, and the
q_dffh anti-phase arcs miss by up to 20 times the bound at their edge, where the delay falls from the
cliff to the quiet value within 2 ps of skew. The misses are listed below with their figures. The
study fixes the basis and its allocation of runs. The model built from it in the next issue inherits
these misses until its correction improves, and the surrogate gate, built after the model, decides
which arcs are written.

The direct sweep
----------------

``kaptra sweep`` (``make sweep``) simulates each arc of a net over the whole axes grid: slews 10, 20,
40 and 80 ps, ratios 0.3, 0.5, 0.7 and 0.85, and 9 skews across the window of each slew and ratio,
144 points per delay arc. Each slew and ratio has its own quiet and aggressors-only references (which
set its window) and grounded runs at ``k`` = 0 and 2. The glitch arcs run over the same slews and
ratios at aggressor skews of -40 to 40 ps. At four pairs (10 ps and 0.3, 20 ps and 0.7, 40 ps and 0.5,
80 ps and 0.85) the direct extreme of each delay arc is searched (the grid's 9 skews as the coarse
points, then 5 bisection steps), and every grid interval in which the receiver's crossing count or
double-edge state changes is stepped at 2 ps. Double edges are kept as failures with their points.
The sweep writes ``build/sweep/CORNER/NET.csv`` and a record of its run beside it, and is not
committed.

The sweep was run by ``kaptra sweep --workers 5`` (``make sweep SWEEP_WORKERS=5``) at commit 346bc3f
on 5 workers, on a machine shared with other jobs. Its decks are those of the first sweep, made at
88cc0cf, and the study's tables from it are the same as that sweep's to the last digit. It was run
again at de051e0, where every row came from the cache and every file was the same byte for byte.
The study tables below name that second run. The repeats are decks that the sweep asks for twice (a
searched skew that falls on a grid skew, for example), which ran once.

========  =======  =====  ============  =======  ============  ======
net       corner   rows   ngspice runs  repeats  double edges  time
========  =======  =====  ============  =======  ============  ======
clk_icg   tt       1176   1176          0        40            700 s
q_dffh    tt       1215   1179          36       0             390 s
clk_icg   ss       1213   1211          2        45            993 s
q_dffh    ss       1281   1244          37       0             402 s
========  =======  =====  ============  =======  ============  ======

The six other nets were swept at their two reduced pairs by ``kaptra sweep --net NET ... --corner tt
--workers 4`` at commit 1aee8f3 on 4 workers, beside other jobs. The cached runs are quiet and grounded
references that earlier bench runs had made.

=============  =======  =====  ============  ==========  =======  ============  ======
net            corner   rows   ngspice runs  from cache  repeats  double edges  time
=============  =======  =====  ============  ==========  =======  ============  ======
clk_icg_mixed  tt       248    212           36          0        28            159 s
q_dffl         tt       251    203           37          11       0             153 s
q_dhl          tt       253    191           36          26       0             137 s
q_sdfh         tt       267    209           33          25       0             161 s
q_asr          tt       261    197           34          30       0             105 s
rst_asr        tt       238    228           0           10       24            77 s
=============  =======  =====  ============  ==========  =======  ============  ======

The three bases
---------------

The bases live in ``src/surrogate/``, and ``config/surrogate.toml`` holds their allocation of runs. An
arc counts every run it uses, and a run shared with another arc counts for both. ``kaptra study``
characterises the driver basis's core of each net and fits the two regressions of every arc within the
budget (an arc over 12 runs is an error), scores all three against every coupled, glitch and reference
row of the sweep, and writes the tables below, ``scores.csv`` and the histograms into
``doc/surrogate/`` (``make study``).

Driver basis core
~~~~~~~~~~~~~~~~~

The core is a current-source model of the cells, solved on the bench's own lines. Each driver (the
net's victim driver at both output edges, and BUFx4f rising and falling) is a table of the current
that it pushes into its output at each held output level and time, ``I(t, Vo)``, with an output
capacitance ``C(Vo)`` measured before and after the edge and blended by the progress of the output
stage's gate node. Each receiver pin is the set of channel-connected groups that it drives in the
prepared cell netlist, each group a static table ``I(Vpin, Vstage)`` of its own transistors with a pin
capacitance ``Cp(V)``, a Miller capacitance ``Cm`` and a stage capacitance ``Cn``. The three lines,
the drivers and the stages are integrated by a fixed-step trapezoidal solver at 0.25 ps with Newton
iterations on every node, from a DC start 10 ps before the first ramp. The core's waveforms carry the
bench's probe names and are read by the bench's own measurement code, so delay, slew, crossing count,
double edges and glitch peaks follow exactly the rules of the direct runs. The grounded line (``S`` and
``d_g(0)``) is a solve of the core with the coupling caps moved to ground at ``k`` = 0 and 2, ratio
0.85 and every training slew. There is no regression on top yet, so every core figure below is the
core alone.

The core of a net takes six runs, shared by all six arcs:

=====  ==============================================  ============================================
runs   case                                            deck
=====  ==============================================  ============================================
4      drivers, one per training slew (10, 20, 40,     ``decks/driver_current.sp``: victim driver at
       80 ps)                                          both edges and BUFx4f both ways, each output
                                                       held at 14 levels from -0.3 to 1.0 V, and
                                                       output ramps before and after the edge
1      receiver ramps                                  ``decks/receiver_stage.sp``: each receiver
                                                       cell with every net brought out, pin ramps at
                                                       10, 30 and 90 ps both ways
1      receiver stages DC                              ``decks/receiver_dc.sp``: each group's own
                                                       transistors, pin and stage swept from -0.3 to
                                                       1.0 V at 25 mV
=====  ==============================================  ============================================

The groups are found from the levels that the ramp run settles to before its edge: a transistor whose
gate those levels hold off (within a tenth of the supply of its off rail) is neither taken into a
group nor crossed, a group that such a transistor cuts off from every output is left out (its gate
charge is in ``Cp``), and a side input that moves by more than a tenth of the supply through the edge
is an error naming the pin. On the eight nets at tt every CLK pin drives its cell's input inverter,
each data pin one clocked stage onto its master node, ICGx2 ENA one stage, and DFFASRHQNx1 RESETN one
NAND onto the node that drives the QN inverter. That last one differs from the plan, which expects two
groups on RESETN. With CLK low after the capture of D = 0 (the state that neither RESETN edge
changes, which ``rst_asr`` now sets), the stack onto the master node is cut off by its own clocked
transistors. The two groups appear only with a one held and CLK high, and the test that expects them
in ``rst_asr``'s state is a listed miss.

The levels, the maximum step and the stop of the driver decks are configuration (``[core.driver]``).
Both settings below were scored by ``kaptra study --net clk_icg --net q_dffh --corner tt`` at 6f82aff,
the finer one in a copy of the configuration with 27 levels and a 1 ps maximum step. The CPU is that of
the six characterisation runs, each taken from the rusage of its ngspice process when it ran, and the
unit is one uncached quiet bench run of the net at 20 ps and 0.7 in the same step.

=======  ==========================  =====================  ======================================  ==============================
net      driver levels, max step     CPU (bench-run units)  misses of the four delay arcs           glitch worst, near and far mV
=======  ==========================  =====================  ======================================  ==============================
clk_icg  27, 1 ps                    523.8 s (119.5)        2, 13, 19, 10                           3.3 and 5.7, 5.0 and 7.7
clk_icg  14, 2 ps (configured)       107.3 s (32.5)         4, 13, 19, 11                           3.8 and 6.0, 6.0 and 8.5
q_dffh   27, 1 ps                    535.0 s (343.8)        0, 14, 1, 27                            11.6 and 8.7, 6.6 and 7.2
q_dffh   14, 2 ps (configured)       191.1 s (107.0)        0, 14, 6, 27                            12.1 and 9.0, 6.8 and 7.5
=======  ==========================  =====================  ======================================  ==============================

The misses are in the order rise in-phase, rise anti-phase, fall in-phase, fall anti-phase. The coarser
setting costs a few misses on the in-phase arcs and up to 0.8 mV of glitch, and takes a quarter to a
third of the CPU, so it is kept. The
plan's target of 60 units per net and corner is met by clk_icg (32.5 at tt, 41.7 at ss), clk_icg_mixed
(21.9), q_dhl (49.8) and rst_asr (32.0), and missed by the nets whose bench run is cheap beside their
flop driver's copies: q_dffh (107.0 at tt, 91.1 at ss), q_dffl (59.6), q_sdfh (62.1) and q_asr
(149.4), all from the study at 6f82aff. The stop (the after-edge ramps start 250 ps after the edge's ramp) was set from runs of the driver
deck made while it was written, which were not committed, and its effect on the scores was not
measured. Against the direct sweep, whose 1,176 to 1,281 runs per net and
corner are each about one unit, the characterisation is 2% (clk_icg) to 9% (q_dffh) of the CPU.

Two measurements needed care. Below ground, the ramp difference that gives ``C(Vo)`` turns negative for
some copies (DFFLQNx2 at tt, BUFx4f at ss), because the output stage's gate follows the ramp through
its gate-drain capacitance, so the curve holds the last positive reading beyond the rails. And the
DHLx1 copies have no operating point with their outputs held, so every characterisation deck starts
with ``uic``, the latch too.

Waveform basis
~~~~~~~~~~~~~~

The receiver waveform is the quiet waveform plus the noise per unit ``Cc`` shifted by the skew. The
noise comes from two runs at zero skew with the aggressors moving as in the phase, one with the victim
held at its start level (the aggressors-only case) and one at its final level. While the victim
switches, the two are mixed by the quiet driver output's share ``u`` of its swing::

    n(t) = (1 - u) g_start(t - tau; s) + u g_final(t - tau; s)
    v(t) = v_q(t; s) + Cc (n(t) (1 + b1 phi(t)) + b0 f(t) + b2 m(t))

``f`` is the start-level noise held at its value from the moment the driver output leaves its start
level (2% of the swing), minus the noise that the held driver would have drained since, times
``1 - u``. ``m`` is the aggressor line's midpoint movement since that moment, also times ``1 - u``.
``phi = 4 u (1 - u)``. All three terms vanish at a held level, where the noise runs already hold the
truth. ``b0``, ``b1`` and ``b2`` are fitted by least squares on the four coupled runs' receiver
waveforms, each sample weighted by its nearness to the threshold and to both slew levels. Quiet and
noise waveforms between training slews are blended with their threshold crossing (quiet) or peak
(noise) interpolated linearly in slew. The grounded runs at one slew give ``S`` and ``d_g(0)``, which
follow the quiet delay's change to other slews.

A glitch arc superposes the two aggressors' halves of the zero-skew noise and takes the peak, with a
gain linear in slew and an offset fitted at each end on eight coupled glitch runs.

=====  ===================================  ============================================
runs   case                                 where
=====  ===================================  ============================================
2      quiet, the arc's phase               ratio 0.85, slews 10 and 80 ps
2      noise, victim at its final level     ratio 0.85, slews 10 and 80 ps
2      noise, victim at its start level     ratio 0.85, slews 10 and 80 ps
2      grounded ``k`` = 0 and 2             ratio 0.85, 20 ps (shared by the edge's phases)
4      coupled                              20 ps and 0.85 at the uncorrected extreme,
                                            40 ps and 0.5 in the middle of the window,
                                            80 ps and 0.7 at the window start,
                                            10 ps and 0.3 in the middle of the window
12     glitch arc: 4 zero-skew noise runs   ratio 0.5, every slew of the axes
       and 8 coupled glitch runs            spread over slew, ratio and skew
=====  ===================================  ============================================

Scalar basis
~~~~~~~~~~~~

The scalar basis fits the delay and slew change directly, linear in ``Cc``, on each side of an edge::

    dd(s, rho, tau) = Cc (b1 + b2 s + b3 A(tau; s) + b4 s A(tau; s))

``A`` is the overlap of the victim's quiet transition at the wire midpoint (blended between the quiet
runs at 10 and 80 ps) with the aggressors' midpoint transition of the aggressors-only run. The edge is
placed from the reference runs where the aggressors' noise peak at the receiver meets the victim's quiet
crossing. A side keeps half as many terms as it has points (order ``b1``, ``b3``, ``b2``, ``b4``), and
a side with no point takes the other side's. The scalar basis has no double-edge region. A glitch arc
fits ``b0 + Cc (b1 + b2 s + b3 A + b4 s A)`` at each end, with ``A`` the aggressor transition's overlap
with itself shifted by the skew, on 12 coupled glitch runs.

=====  ===================================  ============================================
runs   case                                 where
=====  ===================================  ============================================
2      quiet, the arc's phase               ratio 0.85, slews 10 and 80 ps
4      grounded ``k`` = 0 and 2             ratio 0.85, slews 10 and 80 ps
1      aggressors only                      20 ps and 0.7 (alignment term, edge, window)
3      coupled                              20 ps and 0.7: window start, 5 ps either side of
                                            the edge
2      coupled                              10 ps and 0.3, 80 ps and 0.85, 5 ps before the edge
=====  ===================================  ============================================

Changes and the runs behind them
--------------------------------

Each change below was made after a ``kaptra study --net NET --corner tt`` run on the sweep. The figures
quoted here were produced again from the commit named, by ``kaptra study --net NET --corner tt
--workers 3`` on the sweep made at 346bc3f, which has the same decks as the sweep of 88cc0cf. Figures
are worst and median delay change error as a ratio to the bound. Two changes came from trees that
were never committed, so their figures are not given.

#. **Held-final noise with a gain.** ``v = v_q + Cc (1 + b0 + b1 phi) g_final``. The constant gain
   inflated the noise after the victim had settled and made false double edges at late skews on
   clk_icg rise anti-phase. The run that showed it came from a tree that was never committed. Its
   commit, 56d45d7, stops on a rank error in the clk_icg held-low glitch fit before it scores any arc,
   because its least squares tested the rank before scaling the columns.
#. **Start-level noise, no correction** (407b7fa, run with its switch ``KAPTRA_PROBE_NO_CORRECTION``
   set, which zeroes the fitted correction and has since been removed). The model is that of the next
   item with no correction. The false double edges went (6 left), but noise that arrives before the
   driver switches was short by half: at 20 ps, 0.85 and -27.2 ps the direct change is 13.8 ps and the
   model's 6.5 ps (worst 5.50, median 0.67). The held driver drains that noise, while a switching one
   does not.
#. **Frozen start noise, aggressor movement and phi** (407b7fa). clk_icg came within 1.44 to 1.67
   worst, but q_dffh anti-phase medians were 1.23 (rise) and 2.24 (fall), with the coupled runs
   placed at the extreme twice and the window start twice.
#. **Coupled runs at the extreme, middle, start and middle** (6004acd). q_dffh anti-phase medians
   fell to 0.56 and 0.76, while the clk_icg worst moved to 1.49 to 1.88.
#. **A first-order hold** (tried after 6004acd and not kept): the noise as ``T dn/dt + n = T j`` with
   the injection ``j`` and hold times taken from the noise runs, the drain cut by ``kappa (1 - u)^p``
   while switching and the injection scaled while switching. It missed more points than 6004acd (236
   misses over the clk_icg delay arcs and 578 over q_dffh), but its tree was never committed, so its
   own counts are not given.
#. **Scalar sides** (c97c99b). With as many terms as points each side was exactly determined, and
   q_dffh rise in-phase reached 10,488 ps of error at 80 ps and 0.85 (6004acd). Half as many terms as
   points brings its worst to 14.3 ps.
#. **Glitch offset** (9913041). The direct far peak per unit ratio of q_dffh held low at tt grows from
   339 mV at ratio 0.3 to 372 mV at 0.85 (10 ps slew, read from the sweep), so a peak through zero
   missed by up to 15.8 mV (c5d1ff3, the commit before). An offset beside the gain brings q_dffh to
   10.9 mV and clk_icg to 6.5 mV at tt.

Scores
------

Points are every coupled run of the sweep (grid, edge steps and search), compared by their delay and
slew change against the quiet run of their slew and ratio. A point misses when its delay or slew
change error is over the bound, when the model's state differs from the direct one (single or double
edge on a clock or reset pin, the crossing count on a data pin), or when the model gives no reading.
The error is compared with the bound at the sweep file's resolution of 0.1 fs, so an error exactly at
the bound is not a miss. Worst and median are ratios to the bound, and an arc with no scored point
reads "none".

A state is the receiver's crossing count, or on a clock or reset pin whether it sees a double edge.
A direct edge lies where the state changes between neighbouring skews of the grid and the 2 ps steps
(known to half the step), and a model edge where the model's state changes over the same skews at
``skew_step_ps`` of ``config/surrogate.toml`` (0.5 ps). The two lists are paired one to one in skew
order, only between edges with the same states on either side, taking the most pairs and then the
least total distance. A direct edge without a model partner reads "none", and a model edge without
a direct one is a miss of its own. Switch factors are the searched direct extreme's ``k`` and
``dCc/Cc`` against the model's extreme over its own window, never clamped, with the extreme delays'
difference as a ratio to the bound.

The direct extremes of both switch-factor tables come from the sweeps that each block names (de051e0
for clk_icg and q_dffh, 1aee8f3 for the other nets). Those sweeps searched over the window alone,
before the search grew the window while its best point lay on an end (23c00cc). An in-phase data
factor there can therefore sit at the window's start and above the least delay over skew. At 20 ps
and 0.7 the grown search moved q_dffh fall in phase from -0.94 to -1.16 at tt and from -0.91 to
-1.39 at ss (``doc/results``). The model's extremes in these tables are taken over the window too.

.. begin generated scores

These tables were generated by ``kaptra study --report doc/surrogate --workers 6`` at commit 6f82aff (548 training runs: 22 simulated, 494 from cache entries of earlier runs, 32 repeats within this run, 417 s), against these sweeps::

   sweep clk_icg tt: 1176 rows, 0 ngspice runs, 1176 from cache entries of earlier runs, 0 repeats within this run, 40 double edges, 4 s, 6 workers, commit de051e0
   sweep q_dffh tt: 1215 rows, 0 ngspice runs, 1179 from cache entries of earlier runs, 36 repeats within this run, 0 double edges, 4 s, 6 workers, commit de051e0
   sweep clk_icg ss: 1213 rows, 0 ngspice runs, 1211 from cache entries of earlier runs, 2 repeats within this run, 45 double edges, 4 s, 6 workers, commit de051e0
   sweep q_dffh ss: 1281 rows, 0 ngspice runs, 1244 from cache entries of earlier runs, 37 repeats within this run, 0 double edges, 5 s, 6 workers, commit de051e0

Delay and slew change
~~~~~~~~~~~~~~~~~~~~~

=====================  =======  ======  ========  ===============  ======  ======  =====  ===========  =========================================  ============  ==========  ===========
arc class              net      corner  basis     runs             points  misses  state  extra edges  delay worst (at slew, ratio, skew)         delay median  slew worst  slew median
=====================  =======  ======  ========  ===============  ======  ======  =====  ===========  =========================================  ============  ==========  ===========
clock fall anti_phase  clk_icg  ss      core      6 (41.7 units)   214     5       2      0            0.89 (-1.8 ps at 40 ps, 0.5, 23.4 ps)      0.06          2.04        0.17
clock fall anti_phase  clk_icg  ss      waveform  12               214     51      4      0            1.69 (3.4 ps at 20 ps, 0.7, 24.1 ps)       0.20          2.03        0.68
clock fall anti_phase  clk_icg  ss      scalar    12               214     196     8      0            17.07 (34.1 ps at 80 ps, 0.85, 30.7 ps)    1.42          15.04       4.22
clock fall anti_phase  clk_icg  tt      core      6 (32.5 units)   206     11      6      0            0.89 (-1.8 ps at 40 ps, 0.5, 16.3 ps)      0.03          1.03        0.09
clock fall anti_phase  clk_icg  tt      waveform  12               206     38      6      0            1.55 (3.1 ps at 20 ps, 0.7, 17.8 ps)       0.09          3.03        0.39
clock fall anti_phase  clk_icg  tt      scalar    12               206     176     11     0            11.80 (23.6 ps at 80 ps, 0.85, 25.0 ps)    0.93          13.55       2.52
clock fall in_phase    clk_icg  ss      core      6 (41.7 units)   208     54      0      0            1.27 (-2.5 ps at 80 ps, 0.85, -36.9 ps)    0.14          2.35        0.79
clock fall in_phase    clk_icg  ss      waveform  12               208     121     0      0            2.05 (4.1 ps at 80 ps, 0.85, -10.4 ps)     0.64          3.22        0.96
clock fall in_phase    clk_icg  ss      scalar    12               208     192     0      0            6.68 (-13.4 ps at 10 ps, 0.85, 30.8 ps)    2.29          24.28       3.11
clock fall in_phase    clk_icg  tt      core      6 (32.5 units)   200     19      0      0            1.28 (-2.6 ps at 80 ps, 0.85, -29.5 ps)    0.07          1.39        0.55
clock fall in_phase    clk_icg  tt      waveform  12               200     60      0      0            1.88 (3.8 ps at 80 ps, 0.85, -9.0 ps)      0.42          2.93        0.73
clock fall in_phase    clk_icg  tt      scalar    12               200     179     0      0            3.88 (-7.8 ps at 10 ps, 0.85, 23.6 ps)     1.86          19.03       3.16
clock rise anti_phase  clk_icg  ss      core      6 (41.7 units)   226     17      15     0            0.79 (-1.6 ps at 40 ps, 0.3, 25.6 ps)      0.04          1.04        0.10
clock rise anti_phase  clk_icg  ss      waveform  12               226     115     6      0            2.00 (4.0 ps at 10 ps, 0.5, 26.2 ps)       0.66          16.37       0.88
clock rise anti_phase  clk_icg  ss      scalar    12               226     208     37     0            22.48 (45.0 ps at 80 ps, 0.85, 65.6 ps)    1.61          18.28       3.17
clock rise anti_phase  clk_icg  tt      core      6 (32.5 units)   214     13      11     2            0.44 (-0.9 ps at 40 ps, 0.3, 15.7 ps)      0.02          0.37        0.06
clock rise anti_phase  clk_icg  tt      waveform  12               214     56      6      2            1.49 (3.0 ps at 20 ps, 0.7, 19.8 ps)       0.45          10.04       0.26
clock rise anti_phase  clk_icg  tt      scalar    12               214     187     29     0            14.76 (29.5 ps at 80 ps, 0.85, 40.2 ps)    1.12          13.10       2.85
clock rise in_phase    clk_icg  ss      core      6 (41.7 units)   213     16      0      0            1.26 (-2.5 ps at 80 ps, 0.85, -44.4 ps)    0.09          6.11        0.34
clock rise in_phase    clk_icg  ss      waveform  12               213     130     0      0            2.22 (4.4 ps at 40 ps, 0.85, -8.1 ps)      0.55          9.48        1.06
clock rise in_phase    clk_icg  ss      scalar    12               213     195     0      0            7.53 (-15.1 ps at 10 ps, 0.85, 42.5 ps)    3.43          32.59       3.08
clock rise in_phase    clk_icg  tt      core      6 (32.5 units)   204     4       0      0            0.95 (-1.9 ps at 80 ps, 0.85, -27.4 ps)    0.05          1.19        0.14
clock rise in_phase    clk_icg  tt      waveform  12               204     84      0      0            1.73 (3.5 ps at 40 ps, 0.85, -7.1 ps)      0.41          3.14        0.79
clock rise in_phase    clk_icg  tt      scalar    12               204     189     0      0            4.38 (8.8 ps at 80 ps, 0.85, -21.4 ps)     2.29          22.45       2.72
data fall anti_phase   q_dffh   ss      core      6 (91.1 units)   238     38      5      0            19.98 (-62.4 ps at 20 ps, 0.7, 146.0 ps)   0.22          37.76       0.11
data fall anti_phase   q_dffh   ss      waveform  12               238     214     29     1            20.13 (-62.8 ps at 80 ps, 0.7, 139.1 ps)   1.35          33.28       1.89
data fall anti_phase   q_dffh   ss      scalar    12               238     220     57     0            28.08 (56.2 ps at 10 ps, 0.7, 157.6 ps)    0.85          23.60       22.26
data fall anti_phase   q_dffh   tt      core      6 (107.0 units)  220     27      3      0            19.98 (-42.6 ps at 20 ps, 0.7, 96.8 ps)    0.14          1.59        0.06
data fall anti_phase   q_dffh   tt      waveform  12               220     188     25     1            20.06 (-42.7 ps at 20 ps, 0.7, 96.8 ps)    0.76          23.51       2.15
data fall anti_phase   q_dffh   tt      scalar    12               220     195     55     0            18.75 (37.5 ps at 80 ps, 0.7, 105.0 ps)    0.85          22.49       16.14
data fall in_phase     q_dffh   ss      core      6 (91.1 units)   220     12      0      0            0.78 (1.6 ps at 10 ps, 0.85, 63.3 ps)      0.40          1.10        0.44
data fall in_phase     q_dffh   ss      waveform  12               220     139     0      0            1.67 (-4.2 ps at 40 ps, 0.5, 29.4 ps)      0.28          5.51        1.47
data fall in_phase     q_dffh   ss      scalar    12               220     207     0      0            11.26 (-22.5 ps at 10 ps, 0.85, 119.2 ps)  3.83          40.87       4.49
data fall in_phase     q_dffh   tt      core      6 (107.0 units)  208     6       0      0            0.45 (0.9 ps at 20 ps, 0.85, 25.4 ps)      0.14          1.01        0.26
data fall in_phase     q_dffh   tt      waveform  12               208     96      0      0            2.74 (-5.5 ps at 40 ps, 0.5, 17.9 ps)      0.39          9.38        0.67
data fall in_phase     q_dffh   tt      scalar    12               208     198     0      0            10.03 (-20.6 ps at 80 ps, 0.85, 19.1 ps)   2.96          28.19       3.86
data rise anti_phase   q_dffh   ss      core      6 (91.1 units)   244     16      7      0            57.26 (114.5 ps at 20 ps, 0.7, 195.9 ps)   0.08          1.31        0.09
data rise anti_phase   q_dffh   ss      waveform  12               244     187     21     0            20.07 (-60.8 ps at 40 ps, 0.5, 140.0 ps)   0.78          41.06       1.78
data rise anti_phase   q_dffh   ss      scalar    12               244     236     102    0            34.92 (69.8 ps at 10 ps, 0.7, 197.1 ps)    2.53          21.96       21.19
data rise anti_phase   q_dffh   tt      core      6 (107.0 units)  223     14      2      0            34.09 (68.2 ps at 20 ps, 0.7, 121.4 ps)    0.06          0.54        0.06
data rise anti_phase   q_dffh   tt      waveform  12               223     159     15     0            20.00 (-64.5 ps at 80 ps, 0.7, 113.2 ps)   0.56          26.23       2.02
data rise anti_phase   q_dffh   tt      scalar    12               223     202     81     0            22.08 (44.2 ps at 10 ps, 0.7, 128.1 ps)    2.27          21.28       20.26
data rise in_phase     q_dffh   ss      core      6 (91.1 units)   227     0       0      0            0.40 (-0.8 ps at 20 ps, 0.3, 18.8 ps)      0.11          0.67        0.14
data rise in_phase     q_dffh   ss      waveform  12               227     141     0      0            2.08 (4.8 ps at 10 ps, 0.5, 41.3 ps)       0.71          7.46        1.41
data rise in_phase     q_dffh   ss      scalar    12               227     217     0      0            11.02 (-22.0 ps at 80 ps, 0.85, 133.5 ps)  4.96          53.04       4.12
data rise in_phase     q_dffh   tt      core      6 (107.0 units)  212     0       0      0            0.30 (-0.6 ps at 20 ps, 0.3, 10.2 ps)      0.06          0.64        0.18
data rise in_phase     q_dffh   tt      waveform  12               212     139     0      0            2.91 (5.8 ps at 10 ps, 0.7, 24.8 ps)       0.55          5.37        1.91
data rise in_phase     q_dffh   tt      scalar    12               212     202     0      0            7.14 (14.3 ps at 10 ps, 0.7, 24.8 ps)      3.24          34.17       3.83
=====================  =======  ======  ========  ===============  ======  ======  =====  ===========  =========================================  ============  ==========  ===========

By arc class
~~~~~~~~~~~~

=====================  ======  ========  ======  ======  =====  ===========  ============  ==========  ===========  ============================  ==============
arc class              corner  basis     points  misses  state  delay worst  delay median  slew worst  slew median  paired edges, worst error ps  unpaired edges
=====================  ======  ========  ======  ======  =====  ===========  ============  ==========  ===========  ============================  ==============
clock fall anti_phase  ss      core      214     5       2      0.89         0.06          2.04        0.17         4, 1.4                        0
clock fall anti_phase  ss      waveform  214     51      4      1.69         0.20          2.03        0.68         4, 3.6                        0
clock fall anti_phase  ss      scalar    214     196     8      17.07        1.42          15.04       4.22         0, none                       4
clock fall anti_phase  tt      core      206     11      6      0.89         0.03          1.03        0.09         4, 1.4                        0
clock fall anti_phase  tt      waveform  206     38      6      1.55         0.09          3.03        0.39         4, 3.9                        0
clock fall anti_phase  tt      scalar    206     176     11     11.80        0.93          13.55       2.52         0, none                       4
clock fall in_phase    ss      core      208     54      0      1.27         0.14          2.35        0.79         0, none                       0
clock fall in_phase    ss      waveform  208     121     0      2.05         0.64          3.22        0.96         0, none                       0
clock fall in_phase    ss      scalar    208     192     0      6.68         2.29          24.28       3.11         0, none                       0
clock fall in_phase    tt      core      200     19      0      1.28         0.07          1.39        0.55         0, none                       0
clock fall in_phase    tt      waveform  200     60      0      1.88         0.42          2.93        0.73         0, none                       0
clock fall in_phase    tt      scalar    200     179     0      3.88         1.86          19.03       3.16         0, none                       0
clock rise anti_phase  ss      core      226     17      15     0.79         0.04          1.04        0.10         6, 5.7                        0
clock rise anti_phase  ss      waveform  226     115     6      2.00         0.66          16.37       0.88         6, 2.9                        0
clock rise anti_phase  ss      scalar    226     208     37     22.48        1.61          18.28       3.17         0, none                       6
clock rise anti_phase  tt      core      214     13      11     0.44         0.02          0.37        0.06         4, 4.1                        2
clock rise anti_phase  tt      waveform  214     56      6      1.49         0.45          10.04       0.26         4, 2.0                        2
clock rise anti_phase  tt      scalar    214     187     29     14.76        1.12          13.10       2.85         0, none                       4
clock rise in_phase    ss      core      213     16      0      1.26         0.09          6.11        0.34         0, none                       0
clock rise in_phase    ss      waveform  213     130     0      2.22         0.55          9.48        1.06         0, none                       0
clock rise in_phase    ss      scalar    213     195     0      7.53         3.43          32.59       3.08         0, none                       0
clock rise in_phase    tt      core      204     4       0      0.95         0.05          1.19        0.14         0, none                       0
clock rise in_phase    tt      waveform  204     84      0      1.73         0.41          3.14        0.79         0, none                       0
clock rise in_phase    tt      scalar    204     189     0      4.38         2.29          22.45       2.72         0, none                       0
data fall anti_phase   ss      core      238     38      5      19.98        0.22          37.76       0.11         5, 2.6                        0
data fall anti_phase   ss      waveform  238     214     29     20.13        1.35          33.28       1.89         5, 8.7                        1
data fall anti_phase   ss      scalar    238     220     57     28.08        0.85          23.60       22.26        0, none                       5
data fall anti_phase   tt      core      220     27      3      19.98        0.14          1.59        0.06         2, 1.4                        3
data fall anti_phase   tt      waveform  220     188     25     20.06        0.76          23.51       2.15         5, 4.8                        1
data fall anti_phase   tt      scalar    220     195     55     18.75        0.85          22.49       16.14        0, none                       5
data fall in_phase     ss      core      220     12      0      0.78         0.40          1.10        0.44         0, none                       0
data fall in_phase     ss      waveform  220     139     0      1.67         0.28          5.51        1.47         0, none                       0
data fall in_phase     ss      scalar    220     207     0      11.26        3.83          40.87       4.49         0, none                       0
data fall in_phase     tt      core      208     6       0      0.45         0.14          1.01        0.26         0, none                       0
data fall in_phase     tt      waveform  208     96      0      2.74         0.39          9.38        0.67         0, none                       0
data fall in_phase     tt      scalar    208     198     0      10.03        2.96          28.19       3.86         0, none                       0
data rise anti_phase   ss      core      244     16      7      57.26        0.08          1.31        0.09         5, 0.4                        2
data rise anti_phase   ss      waveform  244     187     21     20.07        0.78          41.06       1.78         7, 11.3                       0
data rise anti_phase   ss      scalar    244     236     102    34.92        2.53          21.96       21.19        0, none                       7
data rise anti_phase   tt      core      223     14      2      34.09        0.06          0.54        0.06         4, 0.5                        3
data rise anti_phase   tt      waveform  223     159     15     20.00        0.56          26.23       2.02         7, 5.3                        0
data rise anti_phase   tt      scalar    223     202     81     22.08        2.27          21.28       20.26        0, none                       7
data rise in_phase     ss      core      227     0       0      0.40         0.11          0.67        0.14         0, none                       0
data rise in_phase     ss      waveform  227     141     0      2.08         0.71          7.46        1.41         0, none                       0
data rise in_phase     ss      scalar    227     217     0      11.02        4.96          53.04       4.12         0, none                       0
data rise in_phase     tt      core      212     0       0      0.30         0.06          0.64        0.18         0, none                       0
data rise in_phase     tt      waveform  212     139     0      2.91         0.55          5.37        1.91         0, none                       0
data rise in_phase     tt      scalar    212     202     0      7.14         3.24          34.17       3.83         0, none                       0
=====================  ======  ========  ======  ======  =====  ===========  ============  ==========  ===========  ============================  ==============

Glitch peak
~~~~~~~~~~~

========================  ======  ========  ===============  ======  ====================================  ==============  ============================  =============
arc                       corner  basis     runs             points  near worst mV (at slew, ratio, skew)  near median mV  far worst mV                  far median mV
========================  ======  ========  ===============  ======  ====================================  ==============  ============================  =============
clk_icg glitch/held_low   tt      core      6 (32.5 units)   80      3.8 (80 ps, 0.85, 0.0 ps)             0.8             6.0 (80 ps, 0.85, 0.0 ps)     1.6
clk_icg glitch/held_low   tt      waveform  12               80      4.4 (80 ps, 0.5, 0.0 ps)              1.4             5.0 (80 ps, 0.85, 20.0 ps)    1.3
clk_icg glitch/held_low   tt      scalar    12               80      31.8 (80 ps, 0.85, 0.0 ps)            4.3             58.5 (80 ps, 0.85, 0.0 ps)    6.9
clk_icg glitch/held_high  tt      core      6 (32.5 units)   80      6.0 (80 ps, 0.85, 0.0 ps)             1.8             8.5 (80 ps, 0.85, 0.0 ps)     2.8
clk_icg glitch/held_high  tt      waveform  12               80      6.5 (80 ps, 0.5, 0.0 ps)              2.1             6.0 (80 ps, 0.85, 20.0 ps)    1.7
clk_icg glitch/held_high  tt      scalar    12               80      46.3 (80 ps, 0.85, 0.0 ps)            5.9             71.9 (80 ps, 0.85, 0.0 ps)    8.2
q_dffh glitch/held_low    tt      core      6 (107.0 units)  80      12.1 (80 ps, 0.85, 0.0 ps)            3.9             9.0 (80 ps, 0.85, 0.0 ps)     3.3
q_dffh glitch/held_low    tt      waveform  12               80      10.9 (80 ps, 0.5, 0.0 ps)             3.8             9.0 (80 ps, 0.7, -20.0 ps)    3.0
q_dffh glitch/held_low    tt      scalar    12               80      58.7 (80 ps, 0.85, 0.0 ps)            8.0             83.3 (80 ps, 0.85, 0.0 ps)    10.4
q_dffh glitch/held_high   tt      core      6 (107.0 units)  80      6.8 (80 ps, 0.85, 0.0 ps)             0.8             7.5 (80 ps, 0.85, 0.0 ps)     1.0
q_dffh glitch/held_high   tt      waveform  12               80      10.8 (80 ps, 0.5, 0.0 ps)             4.5             7.5 (80 ps, 0.7, 20.0 ps)     3.1
q_dffh glitch/held_high   tt      scalar    12               80      78.6 (80 ps, 0.85, 0.0 ps)            9.8             99.7 (80 ps, 0.85, 0.0 ps)    11.2
clk_icg glitch/held_low   ss      core      6 (41.7 units)   80      3.2 (80 ps, 0.85, 0.0 ps)             0.7             3.8 (80 ps, 0.85, 0.0 ps)     1.1
clk_icg glitch/held_low   ss      waveform  12               80      4.4 (80 ps, 0.5, 0.0 ps)              1.8             4.4 (80 ps, 0.85, -40.0 ps)   1.6
clk_icg glitch/held_low   ss      scalar    12               80      20.9 (80 ps, 0.85, 0.0 ps)            3.3             34.6 (80 ps, 0.85, 0.0 ps)    4.7
clk_icg glitch/held_high  ss      core      6 (41.7 units)   80      5.1 (80 ps, 0.85, 0.0 ps)             1.5             5.9 (80 ps, 0.85, 0.0 ps)     1.9
clk_icg glitch/held_high  ss      waveform  12               80      6.7 (80 ps, 0.5, 0.0 ps)              2.8             5.6 (80 ps, 0.85, 40.0 ps)    2.3
clk_icg glitch/held_high  ss      scalar    12               80      33.1 (80 ps, 0.85, 0.0 ps)            4.6             45.8 (80 ps, 0.85, 0.0 ps)    6.0
q_dffh glitch/held_low    ss      core      6 (91.1 units)   80      22.9 (80 ps, 0.85, 0.0 ps)            11.2            17.1 (80 ps, 0.85, -20.0 ps)  8.9
q_dffh glitch/held_low    ss      waveform  12               80      9.9 (80 ps, 0.5, 0.0 ps)              4.7             8.5 (80 ps, 0.7, -20.0 ps)    4.0
q_dffh glitch/held_low    ss      scalar    12               80      32.2 (80 ps, 0.7, 0.0 ps)             5.4             41.7 (80 ps, 0.85, 0.0 ps)    6.2
q_dffh glitch/held_high   ss      core      6 (91.1 units)   80      9.3 (10 ps, 0.85, -40.0 ps)           5.2             7.6 (10 ps, 0.85, -40.0 ps)   4.2
q_dffh glitch/held_high   ss      waveform  12               80      8.8 (80 ps, 0.5, 0.0 ps)              4.4             7.7 (80 ps, 0.7, 40.0 ps)     3.7
q_dffh glitch/held_high   ss      scalar    12               80      42.2 (80 ps, 0.85, 0.0 ps)            6.0             50.4 (80 ps, 0.85, 0.0 ps)    6.7
========================  ======  ========  ===============  ======  ====================================  ==============  ============================  =============

Edges
~~~~~

=====================  =======  ======  ===========  ===========  ==============  ===============  ===================  =================
arc class              net      corner  slew, ratio  states       direct edge ps  core ps (error)  waveform ps (error)  scalar ps (error)
=====================  =======  ======  ===========  ===========  ==============  ===============  ===================  =================
clock fall anti_phase  clk_icg  ss      20 ps, 0.7   1 to double  25.1 +- 1.0     25.2 (0.1)       26.2 (1.1)           none
clock fall anti_phase  clk_icg  ss      20 ps, 0.7   double to 1  27.1 +- 1.0     25.7 (1.4)       27.7 (0.6)           none
clock fall anti_phase  clk_icg  ss      80 ps, 0.85  1 to double  23.4 +- 1.0     22.8 (0.7)       25.8 (2.3)           none
clock fall anti_phase  clk_icg  ss      80 ps, 0.85  double to 1  29.7 +- 1.0     29.8 (0.1)       33.3 (3.6)           none
clock fall anti_phase  clk_icg  tt      20 ps, 0.7   1 to double  17.7 +- 1.0     17.1 (0.6)       18.1 (0.4)           none
clock fall anti_phase  clk_icg  tt      20 ps, 0.7   double to 1  19.7 +- 1.0     19.1 (0.6)       21.6 (1.9)           none
clock fall anti_phase  clk_icg  tt      80 ps, 0.85  1 to double  17.3 +- 1.0     16.9 (0.4)       19.4 (2.1)           none
clock fall anti_phase  clk_icg  tt      80 ps, 0.85  double to 1  24.0 +- 1.0     25.4 (1.4)       27.9 (3.9)           none
clock rise anti_phase  clk_icg  ss      20 ps, 0.7   1 to double  29.4 +- 1.0     28.4 (1.0)       29.4 (0.0)           none
clock rise anti_phase  clk_icg  ss      20 ps, 0.7   double to 1  47.0 +- 1.0     46.4 (0.6)       49.9 (2.9)           none
clock rise anti_phase  clk_icg  ss      40 ps, 0.5   1 to double  28.8 +- 1.0     28.0 (0.8)       27.5 (1.3)           none
clock rise anti_phase  clk_icg  ss      40 ps, 0.5   double to 1  30.8 +- 1.0     29.5 (1.3)       31.0 (0.2)           none
clock rise anti_phase  clk_icg  ss      80 ps, 0.85  1 to double  26.6 +- 1.0     25.4 (1.3)       28.9 (2.2)           none
clock rise anti_phase  clk_icg  ss      80 ps, 0.85  double to 1  64.6 +- 1.0     70.4 (5.7)       62.4 (2.3)           none
clock rise anti_phase  clk_icg  tt      20 ps, 0.7   1 to double  20.7 +- 1.0     19.2 (1.5)       19.7 (1.0)           none
clock rise anti_phase  clk_icg  tt      20 ps, 0.7   double to 1  31.8 +- 1.0     31.2 (0.5)       33.7 (2.0)           none
clock rise anti_phase  clk_icg  tt      40 ps, 0.5   1 to double  none            17.4 (miss)
clock rise anti_phase  clk_icg  tt      40 ps, 0.5   1 to double  none                             17.9 (miss)
clock rise anti_phase  clk_icg  tt      40 ps, 0.5   double to 1  none            18.9 (miss)
clock rise anti_phase  clk_icg  tt      40 ps, 0.5   double to 1  none                             19.4 (miss)
clock rise anti_phase  clk_icg  tt      80 ps, 0.85  1 to double  16.1 +- 1.0     14.7 (1.4)       17.2 (1.1)           none
clock rise anti_phase  clk_icg  tt      80 ps, 0.85  double to 1  39.2 +- 1.0     43.2 (4.1)       37.7 (1.4)           none
data fall anti_phase   q_dffh   ss      20 ps, 0.7   1 to 2       115.9 +- 1.0    114.9 (1.0)      116.4 (0.5)          none
data fall anti_phase   q_dffh   ss      20 ps, 0.7   2 to 1       147.0 +- 1.0    145.9 (1.2)      138.4 (8.7)          none
data fall anti_phase   q_dffh   ss      40 ps, 0.5   1 to 2       117.3 +- 0.7    115.9 (1.4)      116.9 (0.4)          none
data fall anti_phase   q_dffh   ss      40 ps, 0.5   2 to 1       127.1 +- 1.0    124.4 (2.6)      122.9 (4.1)          none
data fall anti_phase   q_dffh   ss      80 ps, 0.85  1 to 2       116.9 +- 1.0    115.6 (1.2)      119.1 (2.3)          none
data fall anti_phase   q_dffh   ss      80 ps, 0.85  2 to 1       none                             160.6 (miss)
data fall anti_phase   q_dffh   tt      20 ps, 0.7   1 to 2       74.2 +- 1.0     no reading       74.8 (0.6)           none
data fall anti_phase   q_dffh   tt      20 ps, 0.7   2 to 1       97.1 +- 1.0     no reading       92.3 (4.8)           none
data fall anti_phase   q_dffh   tt      40 ps, 0.5   1 to 2       74.2 +- 1.0     74.2 (0.1)       74.7 (0.4)           none
data fall anti_phase   q_dffh   tt      40 ps, 0.5   2 to 1       81.6 +- 1.0     80.2 (1.4)       79.2 (2.4)           none
data fall anti_phase   q_dffh   tt      80 ps, 0.85  1 to 2       75.3 +- 1.0     no reading       77.0 (1.7)           none
data fall anti_phase   q_dffh   tt      80 ps, 0.85  2 to 1       none                             111.5 (miss)
data rise anti_phase   q_dffh   ss      10 ps, 0.3   1 to 2       113.7 +- 1.0    113.9 (0.1)      112.9 (0.9)          none
data rise anti_phase   q_dffh   ss      10 ps, 0.3   2 to 1       117.7 +- 1.0    117.4 (0.4)      118.4 (0.6)          none
data rise anti_phase   q_dffh   ss      20 ps, 0.7   1 to 2       112.5 +- 1.0    112.6 (0.0)      114.1 (1.5)          none
data rise anti_phase   q_dffh   ss      20 ps, 0.7   2 to 1       194.3 +- 1.0    none             183.1 (11.3)         none
data rise anti_phase   q_dffh   ss      40 ps, 0.5   1 to 2       114.4 +- 1.0    114.7 (0.2)      114.7 (0.2)          none
data rise anti_phase   q_dffh   ss      40 ps, 0.5   2 to 1       144.2 +- 1.0    144.2 (0.0)      139.7 (4.5)          none
data rise anti_phase   q_dffh   ss      80 ps, 0.85  1 to 2       113.6 +- 1.0    no reading       116.6 (3.1)          none
data rise anti_phase   q_dffh   tt      10 ps, 0.3   1 to 2       74.4 +- 1.0     74.3 (0.1)       73.8 (0.6)           none
data rise anti_phase   q_dffh   tt      10 ps, 0.3   2 to 1       76.4 +- 1.0     76.3 (0.1)       76.3 (0.1)           none
data rise anti_phase   q_dffh   tt      20 ps, 0.7   1 to 2       72.7 +- 1.0     no reading       74.6 (1.9)           none
data rise anti_phase   q_dffh   tt      20 ps, 0.7   2 to 1       120.4 +- 1.0    no reading       115.1 (5.3)          none
data rise anti_phase   q_dffh   tt      40 ps, 0.5   1 to 2       74.1 +- 1.0     74.1 (0.0)       74.6 (0.5)           none
data rise anti_phase   q_dffh   tt      40 ps, 0.5   2 to 1       90.6 +- 1.0     91.1 (0.5)       88.6 (2.0)           none
data rise anti_phase   q_dffh   tt      80 ps, 0.85  1 to 2       74.0 +- 1.0     no reading       75.3 (1.3)           none
=====================  =======  ======  ===========  ===========  ==============  ===============  ===================  =================

Switch factors
~~~~~~~~~~~~~~

=====================  =======  ======  ===========  ===========================  ============================  ============================  ============================
arc class              net      corner  slew, ratio  direct k, dCc/Cc at skew ps  core (delay ratio)            waveform (delay ratio)        scalar (delay ratio)
=====================  =======  ======  ===========  ===========================  ============================  ============================  ============================
clock fall anti_phase  clk_icg  ss      10 ps, 0.3   2.52, 1.56 at -7.9           2.57, 1.57 at -9.6 (0.06)     2.30, 1.62 at -7.7 (0.79)     2.44, 1.73 at -2.9 (0.41)
clock fall anti_phase  clk_icg  ss      20 ps, 0.7   2.51, 1.59 at 5.8            2.51, 1.60 at -4.4 (0.01)     2.49, 1.63 at 17.9 (0.15)     2.61, 1.73 at 0.1 (0.67)
clock fall anti_phase  clk_icg  ss      40 ps, 0.5   2.51, 1.58 at -5.0           2.54, 1.59 at -8.4 (0.08)     2.39, 1.59 at 0.1 (1.13)      2.55, 1.72 at 5.2 (0.32)
clock fall anti_phase  clk_icg  ss      80 ps, 0.85  2.54, 1.63 at 21.5           2.55, 1.65 at 22.3 (0.00)     2.62, 1.73 at 25.4 (0.85)     2.60, 1.69 at 16.0 (0.63)
clock fall anti_phase  clk_icg  tt      10 ps, 0.3   2.43, 1.48 at -4.3           2.47, 1.48 at -5.4 (0.02)     1.94, 1.41 at -7.7 (0.96)     2.39, 1.73 at -3.5 (0.18)
clock fall anti_phase  clk_icg  tt      20 ps, 0.7   2.47, 1.57 at 13.0           2.48, 1.58 at 13.6 (0.02)     2.56, 1.76 at 18.1 (0.52)     2.58, 1.72 at -0.7 (0.30)
clock fall anti_phase  clk_icg  tt      40 ps, 0.5   2.42, 1.50 at 0.0            2.44, 1.49 at -4.4 (0.04)     2.23, 1.51 at 7.2 (1.24)      2.51, 1.70 at 3.7 (0.39)
clock fall anti_phase  clk_icg  tt      80 ps, 0.85  2.58, 1.68 at 18.0           2.58, 1.69 at 16.6 (0.18)     2.69, 1.85 at 18.8 (1.01)     2.57, 1.67 at 13.7 (0.09)
clock fall in_phase    clk_icg  ss      10 ps, 0.3   -0.52, -1.47 at -18.6        -0.52, -1.50 at -19.7 (0.13)  -0.66, -1.24 at -23.8 (0.64)  -0.50, -1.12 at -37.9 (0.19)
clock fall in_phase    clk_icg  ss      20 ps, 0.7   -0.43, -1.32 at -25.6        -0.48, -1.36 at -26.7 (0.35)  -0.45, -1.27 at -28.7 (0.32)  -0.28, -1.12 at -35.4 (0.94)
clock fall in_phase    clk_icg  ss      40 ps, 0.5   -0.49, -1.41 at -22.9        -0.53, -1.46 at -25.2 (0.32)  -0.55, -1.30 at -28.0 (0.89)  -0.34, -1.12 at -30.3 (0.13)
clock fall in_phase    clk_icg  ss      80 ps, 0.85  -0.59, -1.47 at -34.9        -0.71, -1.58 at -36.3 (1.24)  -0.46, -1.31 at -34.0 (1.71)  -0.23, -1.11 at -20.0 (3.57)
clock fall in_phase    clk_icg  tt      10 ps, 0.3   -0.42, -1.37 at -11.1        -0.41, -1.40 at -12.0 (0.13)  -0.67, -1.14 at -16.5 (0.43)  -0.30, -0.90 at -29.3 (0.15)
clock fall in_phase    clk_icg  tt      20 ps, 0.7   -0.37, -1.25 at -16.1        -0.40, -1.29 at -17.1 (0.29)  -0.43, -1.20 at -20.0 (0.45)  -0.07, -0.91 at -27.1 (1.24)
clock fall in_phase    clk_icg  tt      40 ps, 0.5   -0.42, -1.34 at -15.1        -0.45, -1.39 at -16.3 (0.33)  -0.51, -1.19 at -19.5 (0.88)  -0.13, -0.90 at -22.6 (0.27)
clock fall in_phase    clk_icg  tt      80 ps, 0.85  -0.51, -1.39 at -24.1        -0.64, -1.51 at -25.7 (1.12)  -0.47, -1.28 at -25.4 (0.91)  -0.01, -0.89 at -13.6 (3.55)
clock rise anti_phase  clk_icg  ss      10 ps, 0.3   2.69, 1.73 at 7.3            2.72, 1.73 at 7.5 (0.02)      2.65, 2.01 at -0.5 (0.00)     2.52, 1.82 at 2.1 (0.83)
clock rise anti_phase  clk_icg  ss      20 ps, 0.7   2.91, 2.00 at 29.3           2.92, 2.01 at 27.9 (0.01)     3.02, 2.18 at 29.4 (1.11)     2.69, 1.82 at 4.5 (2.46)
clock rise anti_phase  clk_icg  ss      40 ps, 0.5   2.79, 1.85 at 21.5           2.81, 1.86 at 20.9 (0.04)     2.87, 2.09 at 22.4 (0.18)     2.64, 1.82 at 9.3 (1.74)
clock rise anti_phase  clk_icg  ss      80 ps, 0.85  2.87, 1.97 at 26.6           2.87, 1.97 at 25.0 (0.10)     2.94, 2.07 at 28.7 (0.91)     2.71, 1.81 at 19.4 (1.62)
clock rise anti_phase  clk_icg  tt      10 ps, 0.3   2.58, 1.62 at 5.0            2.60, 1.62 at 5.1 (0.04)      2.30, 1.78 at 2.0 (0.42)      2.47, 1.79 at 0.3 (0.39)
clock rise anti_phase  clk_icg  tt      20 ps, 0.7   2.83, 1.92 at 19.8           2.83, 1.93 at 18.7 (0.07)     2.93, 2.13 at 19.6 (0.67)     2.65, 1.79 at 2.1 (1.65)
clock rise anti_phase  clk_icg  tt      40 ps, 0.5   2.68, 1.74 at 12.5           2.69, 1.74 at 12.5 (0.04)     2.70, 1.99 at 14.8 (0.27)     2.59, 1.78 at 6.3 (1.23)
clock rise anti_phase  clk_icg  tt      80 ps, 0.85  2.82, 1.92 at 16.0           2.79, 1.90 at 14.2 (0.37)     2.90, 2.06 at 17.3 (0.99)     2.66, 1.77 at 14.2 (1.26)
clock rise in_phase    clk_icg  ss      10 ps, 0.3   -0.49, -1.46 at -13.9        -0.49, -1.48 at -14.9 (0.12)  -0.63, -1.34 at -17.8 (0.55)  -0.11, -0.88 at -43.1 (1.45)
clock rise in_phase    clk_icg  ss      20 ps, 0.7   -0.34, -1.27 at -20.7        -0.36, -1.29 at -21.5 (0.25)  -0.34, -1.22 at -24.4 (0.16)  0.02, -0.88 at -40.7 (3.28)
clock rise in_phase    clk_icg  ss      40 ps, 0.5   -0.44, -1.39 at -19.4        -0.46, -1.42 at -21.0 (0.27)  -0.48, -1.30 at -23.1 (0.87)  -0.01, -0.88 at -35.9 (2.20)
clock rise in_phase    clk_icg  ss      80 ps, 0.85  -0.38, -1.30 at -30.3        -0.44, -1.36 at -32.6 (0.88)  -0.28, -1.18 at -30.4 (1.63)  0.05, -0.87 at -26.4 (5.31)
clock rise in_phase    clk_icg  tt      10 ps, 0.3   -0.42, -1.39 at -8.7         -0.41, -1.40 at -9.3 (0.10)   -0.64, -1.20 at -13.2 (0.33)  -0.03, -0.75 at -31.6 (0.98)
clock rise in_phase    clk_icg  tt      20 ps, 0.7   -0.32, -1.23 at -13.7        -0.34, -1.26 at -14.7 (0.22)  -0.33, -1.15 at -17.3 (0.21)  0.13, -0.75 at -29.8 (2.47)
clock rise in_phase    clk_icg  tt      40 ps, 0.5   -0.40, -1.34 at -13.6        -0.41, -1.37 at -14.4 (0.27)  -0.45, -1.19 at -17.1 (0.78)  0.09, -0.75 at -26.1 (1.35)
clock rise in_phase    clk_icg  tt      80 ps, 0.85  -0.36, -1.27 at -21.8        -0.45, -1.35 at -23.8 (0.84)  -0.31, -1.16 at -23.0 (1.08)  0.17, -0.74 at -18.7 (4.44)
data fall anti_phase   q_dffh   ss      10 ps, 0.3   2.75, 1.74 at 87.2           2.91, 1.64 at 42.2 (0.23)     3.34, 2.16 at 44.9 (3.08)     2.77, 1.58 at 83.6 (1.36)
data fall anti_phase   q_dffh   ss      20 ps, 0.7   2.88, 1.84 at 142.9          2.88, 1.81 at 141.7 (0.38)    2.66, 1.58 at 129.9 (2.47)    2.66, 1.58 at 86.6 (2.50)
data fall anti_phase   q_dffh   ss      40 ps, 0.5   2.75, 1.74 at 110.6          2.78, 1.64 at 103.9 (0.57)    2.86, 1.75 at 46.5 (0.45)     2.69, 1.58 at 92.6 (1.68)
data fall anti_phase   q_dffh   ss      80 ps, 0.85  3.25, 2.18 at 179.4          3.30, 2.26 at 178.2 (0.03)    2.81, 1.74 at 158.2 (4.00)    2.64, 1.58 at 104.7 (5.52)
data fall anti_phase   q_dffh   tt      10 ps, 0.3   2.69, 1.69 at 55.8           2.84, 1.61 at 22.2 (0.17)     3.17, 2.12 at 27.9 (1.80)     2.69, 1.59 at 50.9 (0.90)
data fall anti_phase   q_dffh   tt      20 ps, 0.7   2.91, 1.90 at 94.7           none                          2.73, 1.71 at 88.0 (1.99)     2.63, 1.59 at 53.4 (3.28)
data fall anti_phase   q_dffh   tt      40 ps, 0.5   2.71, 1.71 at 71.6           2.73, 1.63 at 69.4 (0.39)     2.79, 1.76 at 30.1 (0.04)     2.65, 1.59 at 58.5 (1.51)
data fall anti_phase   q_dffh   tt      80 ps, 0.85  3.37, 2.34 at 119.4          none                          3.02, 2.01 at 110.4 (2.83)    2.62, 1.59 at 68.6 (6.42)
data fall in_phase     q_dffh   ss      10 ps, 0.3   -0.93, -1.93 at 36.1         -0.61, -1.87 at 24.6 (0.29)   -0.72, -1.84 at 34.8 (1.96)   -0.71, -1.85 at 21.0 (1.97)
data fall in_phase     q_dffh   ss      20 ps, 0.7   -0.91, -1.93 at 25.2         -0.80, -1.85 at 26.1 (0.60)   -0.84, -1.89 at 22.4 (0.85)   -0.79, -1.84 at 24.0 (0.31)
data fall in_phase     q_dffh   ss      40 ps, 0.5   -1.15, -2.15 at 24.8         -0.91, -2.04 at 25.5 (0.36)   -1.08, -2.15 at 26.1 (2.47)   -0.76, -1.84 at 30.1 (0.57)
data fall in_phase     q_dffh   ss      80 ps, 0.85  -0.56, -1.61 at 26.6         -0.59, -1.61 at 27.8 (0.61)   -0.60, -1.64 at 23.0 (0.34)   -0.80, -1.85 at 42.2 (2.93)
data fall in_phase     q_dffh   tt      10 ps, 0.3   -0.84, -1.83 at 21.0         -0.58, -1.81 at 13.7 (0.35)   -1.12, -2.14 at 23.7 (3.27)   -0.80, -1.86 at 8.4 (1.88)
data fall in_phase     q_dffh   tt      20 ps, 0.7   -0.94, -1.94 at 12.1         -0.85, -1.89 at 12.7 (0.37)   -0.85, -1.86 at 10.5 (0.36)   -0.83, -1.86 at 10.9 (0.40)
data fall in_phase     q_dffh   tt      40 ps, 0.5   -1.02, -2.01 at 11.4         -0.86, -1.96 at 12.0 (0.21)   -1.16, -2.17 at 16.6 (3.75)   -0.82, -1.86 at 16.0 (1.13)
data fall in_phase     q_dffh   tt      80 ps, 0.85  -0.65, -1.67 at 11.1         -0.67, -1.67 at 12.6 (0.47)   -0.62, -1.63 at 8.9 (0.47)    -0.85, -1.87 at 26.1 (2.40)
data rise anti_phase   q_dffh   ss      10 ps, 0.3   2.96, 1.98 at 106.0          3.02, 1.90 at 105.0 (0.09)    3.16, 2.18 at 45.1 (1.05)     2.73, 1.74 at 83.7 (2.74)
data rise anti_phase   q_dffh   ss      20 ps, 0.7   3.83, 2.84 at 193.8          3.91, 2.91 at 196.4 (0.50)    3.49, 2.50 at 182.2 (2.27)    2.73, 1.74 at 86.7 (7.75)
data rise anti_phase   q_dffh   ss      40 ps, 0.5   3.17, 2.19 at 139.2          3.21, 2.17 at 140.4 (0.23)    3.03, 2.04 at 130.8 (1.54)    2.73, 1.74 at 92.7 (4.42)
data rise anti_phase   q_dffh   ss      80 ps, 0.85  3.78, 2.79 at 199.8          none                          3.70, 2.71 at 199.5 (0.57)    2.73, 1.74 at 104.7 (7.53)
data rise anti_phase   q_dffh   tt      10 ps, 0.3   2.87, 1.88 at 67.6           2.93, 1.81 at 66.4 (0.10)     3.07, 2.15 at 30.1 (0.88)     2.68, 1.72 at 53.2 (1.52)
data rise anti_phase   q_dffh   tt      20 ps, 0.7   3.64, 2.66 at 119.8          none                          3.37, 2.41 at 113.8 (1.89)    2.70, 1.72 at 55.7 (7.20)
data rise anti_phase   q_dffh   tt      40 ps, 0.5   3.06, 2.08 at 86.7           3.10, 2.05 at 87.8 (0.14)     2.96, 2.01 at 81.8 (1.34)     2.70, 1.72 at 60.7 (4.02)
data rise anti_phase   q_dffh   tt      80 ps, 0.85  3.79, 2.81 at 128.9          none                          3.71, 2.74 at 128.8 (0.47)    2.71, 1.72 at 70.6 (7.77)
data rise in_phase     q_dffh   ss      10 ps, 0.3   -0.84, -1.83 at 32.8         -0.68, -1.80 at 28.2 (0.02)   -0.64, -1.66 at 29.1 (0.36)   -0.72, -1.75 at 14.9 (1.08)
data rise in_phase     q_dffh   ss      20 ps, 0.7   -0.79, -1.79 at 18.9         -0.75, -1.76 at 20.1 (0.38)   -0.58, -1.59 at 19.6 (1.65)   -0.73, -1.74 at 17.9 (0.16)
data rise in_phase     q_dffh   ss      40 ps, 0.5   -0.89, -1.88 at 21.6         -0.80, -1.85 at 19.9 (0.04)   -0.71, -1.72 at 24.7 (0.11)   -0.73, -1.74 at 23.9 (0.13)
data rise in_phase     q_dffh   ss      80 ps, 0.85  -0.58, -1.59 at 19.1         -0.59, -1.58 at 21.6 (0.64)   -0.43, -1.44 at 18.8 (1.96)   -0.74, -1.75 at 35.9 (1.96)
data rise in_phase     q_dffh   tt      10 ps, 0.3   -0.78, -1.76 at 21.7         -0.61, -1.74 at 18.5 (0.04)   -0.65, -1.60 at 15.8 (0.45)   -0.73, -1.72 at 6.3 (1.11)
data rise in_phase     q_dffh   tt      20 ps, 0.7   -0.80, -1.79 at 9.9          -0.78, -1.79 at 10.5 (0.14)   -0.60, -1.58 at 11.3 (1.49)   -0.73, -1.72 at 8.7 (0.13)
data rise in_phase     q_dffh   tt      40 ps, 0.5   -0.82, -1.80 at 15.2         -0.74, -1.79 at 14.1 (0.05)   -0.71, -1.68 at 14.4 (0.71)   -0.73, -1.72 at 13.7 (1.12)
data rise in_phase     q_dffh   tt      80 ps, 0.85  -0.65, -1.65 at 9.6          -0.67, -1.65 at 11.2 (0.34)   -0.47, -1.45 at 9.9 (2.40)    -0.73, -1.73 at 23.6 (1.04)
=====================  =======  ======  ===========  ===========================  ============================  ============================  ============================

Arcs that no basis brings within the bound
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=======================  ======  ========================================  ===================================  ===================================
arc                      corner  core: misses, worst delay and slew ratio  waveform                             scalar
=======================  ======  ========================================  ===================================  ===================================
clk_icg fall/anti_phase  ss      5 of 214, delay 0.89, slew 2.04           51 of 214, delay 1.69, slew 2.03     196 of 214, delay 17.07, slew 15.04
clk_icg fall/anti_phase  tt      11 of 206, delay 0.89, slew 1.03          38 of 206, delay 1.55, slew 3.03     176 of 206, delay 11.80, slew 13.55
clk_icg fall/in_phase    ss      54 of 208, delay 1.27, slew 2.35          121 of 208, delay 2.05, slew 3.22    192 of 208, delay 6.68, slew 24.28
clk_icg fall/in_phase    tt      19 of 200, delay 1.28, slew 1.39          60 of 200, delay 1.88, slew 2.93     179 of 200, delay 3.88, slew 19.03
clk_icg rise/anti_phase  ss      17 of 226, delay 0.79, slew 1.04          115 of 226, delay 2.00, slew 16.37   208 of 226, delay 22.48, slew 18.28
clk_icg rise/anti_phase  tt      13 of 214, delay 0.44, slew 0.37          56 of 214, delay 1.49, slew 10.04    187 of 214, delay 14.76, slew 13.10
clk_icg rise/in_phase    ss      16 of 213, delay 1.26, slew 6.11          130 of 213, delay 2.22, slew 9.48    195 of 213, delay 7.53, slew 32.59
clk_icg rise/in_phase    tt      4 of 204, delay 0.95, slew 1.19           84 of 204, delay 1.73, slew 3.14     189 of 204, delay 4.38, slew 22.45
q_dffh fall/anti_phase   ss      38 of 238, delay 19.98, slew 37.76        214 of 238, delay 20.13, slew 33.28  220 of 238, delay 28.08, slew 23.60
q_dffh fall/anti_phase   tt      27 of 220, delay 19.98, slew 1.59         188 of 220, delay 20.06, slew 23.51  195 of 220, delay 18.75, slew 22.49
q_dffh fall/in_phase     ss      12 of 220, delay 0.78, slew 1.10          139 of 220, delay 1.67, slew 5.51    207 of 220, delay 11.26, slew 40.87
q_dffh fall/in_phase     tt      6 of 208, delay 0.45, slew 1.01           96 of 208, delay 2.74, slew 9.38     198 of 208, delay 10.03, slew 28.19
q_dffh rise/anti_phase   ss      16 of 244, delay 57.26, slew 1.31         187 of 244, delay 20.07, slew 41.06  236 of 244, delay 34.92, slew 21.96
q_dffh rise/anti_phase   tt      14 of 223, delay 34.09, slew 0.54         159 of 223, delay 20.00, slew 26.23  202 of 223, delay 22.08, slew 21.28
=======================  ======  ========================================  ===================================  ===================================

Glitch arcs that no basis brings within 10 mV
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======================  ======  ==========  ==============  ============
arc                     corner  core worst  waveform worst  scalar worst
======================  ======  ==========  ==============  ============
q_dffh glitch/held_low  tt      12.1 mV     10.9 mV         83.3 mV
======================  ======  ==========  ==============  ============

.. end generated scores

Other nets
----------

The six other nets are swept at tt at two pairs each (20 ps and 0.7, 80 ps and 0.85), each pair with
its references, grid, searched extremes and edge steps (``[sweep.reduced]`` of ``config/bench.toml``),
so that every driver kind (flop, falling-edge flop, latch, gate, reset inverter) and every receiver pin
kind (clock, data, scan, enable, reset) is scored once. They are scored like the first two nets.

.. begin generated other nets

These tables were generated by ``kaptra study --net clk_icg_mixed --net q_dffl --net q_dhl --net q_sdfh --net q_asr --net rst_asr --corner tt --report doc/surrogate/other-nets --workers 6`` at commit 6f82aff (822 training runs: 6 simulated, 768 from cache entries of earlier runs, 48 repeats within this run, 165 s), against these sweeps::

   sweep clk_icg_mixed tt: 248 rows, 212 ngspice runs, 36 from cache entries of earlier runs, 0 repeats within this run, 28 double edges, 159 s, 4 workers, commit 1aee8f3
   sweep q_dffl tt: 251 rows, 203 ngspice runs, 37 from cache entries of earlier runs, 11 repeats within this run, 0 double edges, 153 s, 4 workers, commit 1aee8f3
   sweep q_dhl tt: 253 rows, 191 ngspice runs, 36 from cache entries of earlier runs, 26 repeats within this run, 0 double edges, 137 s, 4 workers, commit 1aee8f3
   sweep q_sdfh tt: 267 rows, 209 ngspice runs, 33 from cache entries of earlier runs, 25 repeats within this run, 0 double edges, 161 s, 4 workers, commit 1aee8f3
   sweep q_asr tt: 261 rows, 197 ngspice runs, 34 from cache entries of earlier runs, 30 repeats within this run, 0 double edges, 105 s, 4 workers, commit 1aee8f3
   sweep rst_asr tt: 238 rows, 228 ngspice runs, 0 from cache entries of earlier runs, 10 repeats within this run, 24 double edges, 77 s, 4 workers, commit 1aee8f3

Delay and slew change
~~~~~~~~~~~~~~~~~~~~~

=====================  =============  ======  ========  ===============  ======  ======  =====  ===========  ========================================  ============  ==========  ===========
arc class              net            corner  basis     runs             points  misses  state  extra edges  delay worst (at slew, ratio, skew)        delay median  slew worst  slew median
=====================  =============  ======  ========  ===============  ======  ======  =====  ===========  ========================================  ============  ==========  ===========
clock fall anti_phase  clk_icg_mixed  tt      core      6 (21.9 units)   52      3       3      0            0.49 (1.0 ps at 80 ps, 0.85, -8.9 ps)     0.04          0.87        0.06
clock fall anti_phase  clk_icg_mixed  tt      waveform  12               52      12      8      0            1.19 (2.4 ps at 20 ps, 0.7, 16.8 ps)      0.48          2.88        0.45
clock fall anti_phase  clk_icg_mixed  tt      scalar    12               52      51      10     0            11.79 (23.6 ps at 80 ps, 0.85, 25.2 ps)   0.52          12.06       2.87
clock fall in_phase    clk_icg_mixed  tt      core      6 (21.9 units)   46      14      0      0            1.28 (-2.6 ps at 80 ps, 0.85, -29.5 ps)   0.13          1.41        0.62
clock fall in_phase    clk_icg_mixed  tt      waveform  12               46      24      0      0            1.87 (3.7 ps at 80 ps, 0.85, -14.1 ps)    0.65          1.36        0.82
clock fall in_phase    clk_icg_mixed  tt      scalar    12               46      41      0      0            3.68 (-7.4 ps at 80 ps, 0.85, 32.2 ps)    2.68          18.83       7.91
clock rise anti_phase  clk_icg_mixed  tt      core      6 (21.9 units)   58      9       9      0            0.34 (0.7 ps at 80 ps, 0.85, -21.5 ps)    0.06          0.20        0.07
clock rise anti_phase  clk_icg_mixed  tt      waveform  12               58      26      5      0            1.38 (2.8 ps at 20 ps, 0.7, 19.6 ps)      0.72          9.32        0.77
clock rise anti_phase  clk_icg_mixed  tt      scalar    12               58      56      18     0            14.75 (29.5 ps at 80 ps, 0.85, 40.4 ps)   1.15          11.50       3.05
clock rise in_phase    clk_icg_mixed  tt      core      6 (21.9 units)   48      8       0      0            0.95 (-1.9 ps at 80 ps, 0.85, -27.4 ps)   0.09          1.23        0.25
clock rise in_phase    clk_icg_mixed  tt      waveform  12               48      18      0      0            1.70 (3.4 ps at 80 ps, 0.85, -9.5 ps)     0.70          1.91        0.50
clock rise in_phase    clk_icg_mixed  tt      scalar    12               48      45      0      0            4.39 (8.8 ps at 80 ps, 0.85, -21.4 ps)    3.52          22.28       3.39
data fall anti_phase   q_asr          tt      core      6 (149.4 units)  56      8       2      0            19.98 (-43.3 ps at 20 ps, 0.7, 108.6 ps)  0.15          1.95        0.04
data fall anti_phase   q_asr          tt      waveform  12               56      49      23     1            20.05 (-44.1 ps at 20 ps, 0.7, 104.1 ps)  1.05          25.21       0.97
data fall anti_phase   q_asr          tt      scalar    12               56      49      29     0            19.20 (38.4 ps at 20 ps, 0.7, 114.5 ps)   2.35          24.28       23.07
data fall anti_phase   q_dffl         tt      core      6 (59.6 units)   53      38      9      0            15.79 (-31.6 ps at 80 ps, 0.85, 91.4 ps)  1.19          2.07        0.18
data fall anti_phase   q_dffl         tt      waveform  12               53      30      14     0            15.79 (-31.6 ps at 80 ps, 0.85, 90.8 ps)  0.80          15.36       0.42
data fall anti_phase   q_dffl         tt      scalar    12               53      50      28     0            14.44 (28.9 ps at 80 ps, 0.85, 94.6 ps)   0.60          10.69       3.62
data fall anti_phase   q_dhl          tt      core      6 (49.8 units)   54      4       1      0            1.04 (2.1 ps at 20 ps, 0.7, 64.0 ps)      0.17          0.14        0.05
data fall anti_phase   q_dhl          tt      waveform  12               54      27      13     1            20.05 (-40.3 ps at 20 ps, 0.7, 64.0 ps)   0.84          4.67        0.80
data fall anti_phase   q_dhl          tt      scalar    12               54      49      31     0            17.94 (35.9 ps at 20 ps, 0.7, 71.7 ps)    2.69          19.62       18.60
data fall anti_phase   q_sdfh         tt      core      6 (62.1 units)   62      8       5      0            34.14 (68.3 ps at 80 ps, 0.85, 125.6 ps)  0.13          23.64       0.06
data fall anti_phase   q_sdfh         tt      waveform  12               62      36      19     0            20.03 (-43.6 ps at 20 ps, 0.7, 97.9 ps)   0.45          22.08       0.80
data fall anti_phase   q_sdfh         tt      scalar    12               62      58      33     0            22.83 (45.7 ps at 80 ps, 0.85, 125.6 ps)  2.69          21.49       20.96
data fall in_phase     q_asr          tt      core      6 (149.4 units)  50      0       0      0            0.47 (0.9 ps at 20 ps, 0.7, 33.6 ps)      0.23          0.94        0.42
data fall in_phase     q_asr          tt      waveform  12               50      33      0      0            1.22 (-2.4 ps at 20 ps, 0.7, 33.6 ps)     0.35          9.59        2.56
data fall in_phase     q_asr          tt      scalar    12               50      41      0      0            10.32 (-21.0 ps at 80 ps, 0.85, 31.7 ps)  4.90          27.71       9.71
data fall in_phase     q_dffl         tt      core      6 (59.6 units)   48      17      0      0            1.04 (2.1 ps at 20 ps, 0.7, 20.5 ps)      0.37          2.00        0.70
data fall in_phase     q_dffl         tt      waveform  12               48      41      0      0            2.67 (5.7 ps at 80 ps, 0.85, 20.5 ps)     1.22          5.94        3.33
data fall in_phase     q_dffl         tt      scalar    12               48      38      0      0            6.51 (-13.0 ps at 80 ps, 0.85, 31.6 ps)   3.92          18.25       8.20
data fall in_phase     q_dhl          tt      core      6 (49.8 units)   48      19      0      0            0.26 (0.5 ps at 20 ps, 0.7, 23.7 ps)      0.11          1.31        0.68
data fall in_phase     q_dhl          tt      waveform  12               48      37      0      0            1.75 (3.5 ps at 80 ps, 0.85, -15.3 ps)    1.11          2.03        0.90
data fall in_phase     q_dhl          tt      scalar    12               48      40      0      0            6.48 (-13.0 ps at 80 ps, 0.85, -3.2 ps)   4.66          26.38       9.81
data fall in_phase     q_sdfh         tt      core      6 (62.1 units)   50      1       0      0            0.39 (0.8 ps at 20 ps, 0.7, 28.1 ps)      0.14          1.03        0.58
data fall in_phase     q_sdfh         tt      waveform  12               50      33      0      0            1.37 (-2.7 ps at 20 ps, 0.7, 28.1 ps)     0.39          11.20       3.17
data fall in_phase     q_sdfh         tt      scalar    12               50      42      0      0            9.91 (-19.8 ps at 80 ps, 0.85, 23.7 ps)   5.11          29.95       10.28
data rise anti_phase   q_asr          tt      core      6 (149.4 units)  59      5       1      0            34.54 (69.1 ps at 20 ps, 0.7, 129.6 ps)   0.04          1.12        0.03
data rise anti_phase   q_asr          tt      waveform  12               59      21      10     0            20.02 (-67.5 ps at 20 ps, 0.7, 129.3 ps)  0.50          27.33       0.69
data rise anti_phase   q_asr          tt      scalar    12               59      54      38     0            22.27 (44.5 ps at 20 ps, 0.7, 136.2 ps)   5.95          22.29       21.44
data rise anti_phase   q_dffl         tt      core      6 (59.6 units)   58      6       4      0            23.77 (47.5 ps at 80 ps, 0.85, 100.2 ps)  0.43          0.70        0.35
data rise anti_phase   q_dffl         tt      waveform  12               58      18      9      0            20.05 (-46.6 ps at 80 ps, 0.85, 97.3 ps)  0.12          17.74       0.45
data rise anti_phase   q_dffl         tt      scalar    12               58      56      22     0            15.87 (31.7 ps at 80 ps, 0.85, 99.5 ps)   2.73          10.96       7.30
data rise anti_phase   q_dhl          tt      core      6 (49.8 units)   56      6       4      0            34.78 (69.6 ps at 20 ps, 0.7, 89.1 ps)    0.12          0.20        0.10
data rise anti_phase   q_dhl          tt      waveform  12               56      20      8      0            19.96 (-67.2 ps at 20 ps, 0.7, 86.3 ps)   0.44          23.79       0.50
data rise anti_phase   q_dhl          tt      scalar    12               56      51      38     0            21.86 (43.7 ps at 20 ps, 0.7, 95.0 ps)    6.40          19.59       19.51
data rise anti_phase   q_sdfh         tt      core      6 (62.1 units)   59      6       3      0            34.01 (68.0 ps at 20 ps, 0.7, 124.2 ps)   0.11          0.37        0.07
data rise anti_phase   q_sdfh         tt      waveform  12               59      26      9      0            20.01 (-65.9 ps at 20 ps, 0.7, 123.2 ps)  0.52          6.96        0.61
data rise anti_phase   q_sdfh         tt      scalar    12               59      56      38     0            22.08 (44.2 ps at 20 ps, 0.7, 135.7 ps)   6.28          20.98       20.63
data rise in_phase     q_asr          tt      core      6 (149.4 units)  52      0       0      0            0.21 (0.4 ps at 20 ps, 0.7, 30.7 ps)      0.04          0.75        0.32
data rise in_phase     q_asr          tt      waveform  12               52      41      0      0            2.81 (5.6 ps at 20 ps, 0.7, 30.7 ps)      1.70          5.00        2.07
data rise in_phase     q_asr          tt      scalar    12               52      45      0      0            7.26 (-17.4 ps at 80 ps, 0.85, 23.6 ps)   5.13          33.77       7.18
data rise in_phase     q_dffl         tt      core      6 (59.6 units)   48      11      0      0            0.42 (0.8 ps at 20 ps, 0.7, 29.5 ps)      0.11          2.58        0.44
data rise in_phase     q_dffl         tt      waveform  12               48      30      0      0            3.34 (6.7 ps at 80 ps, 0.85, 13.9 ps)     0.69          5.71        1.18
data rise in_phase     q_dffl         tt      scalar    12               48      45      0      0            4.70 (9.4 ps at 20 ps, 0.7, 35.3 ps)      1.58          20.63       8.40
data rise in_phase     q_dhl          tt      core      6 (49.8 units)   51      21      0      0            0.57 (-1.1 ps at 20 ps, 0.7, -18.1 ps)    0.20          2.13        0.27
data rise in_phase     q_dhl          tt      waveform  12               51      29      0      0            2.95 (6.5 ps at 80 ps, 0.85, -21.7 ps)    0.90          5.86        1.09
data rise in_phase     q_dhl          tt      scalar    12               51      46      0      0            6.40 (-12.8 ps at 80 ps, 0.85, 51.5 ps)   1.48          33.01       2.77
data rise in_phase     q_sdfh         tt      core      6 (62.1 units)   52      0       0      0            0.27 (0.5 ps at 20 ps, 0.7, 27.6 ps)      0.07          0.76        0.40
data rise in_phase     q_sdfh         tt      waveform  12               52      39      0      0            2.24 (5.8 ps at 80 ps, 0.85, 12.0 ps)     1.50          3.48        1.15
data rise in_phase     q_sdfh         tt      scalar    12               52      45      0      0            6.62 (13.2 ps at 20 ps, 0.7, 43.2 ps)     4.65          35.15       6.76
reset fall anti_phase  rst_asr        tt      core      6 (32.0 units)   46      8       4      2            0.14 (0.3 ps at 80 ps, 0.85, 9.4 ps)      0.05          0.24        0.05
reset fall anti_phase  rst_asr        tt      waveform  12               46      25      3      2            1.70 (-3.4 ps at 20 ps, 0.7, -29.1 ps)    0.33          2.03        0.99
reset fall anti_phase  rst_asr        tt      scalar    12               46      44      5      0            11.36 (22.7 ps at 80 ps, 0.85, 16.9 ps)   0.88          13.06       4.95
reset fall in_phase    rst_asr        tt      core      6 (32.0 units)   45      0       0      0            0.33 (-0.7 ps at 80 ps, 0.85, -44.4 ps)   0.11          0.36        0.16
reset fall in_phase    rst_asr        tt      waveform  12               45      34      0      0            2.67 (5.3 ps at 80 ps, 0.85, -24.8 ps)    1.25          5.84        0.62
reset fall in_phase    rst_asr        tt      scalar    12               45      45      0      0            11.18 (22.4 ps at 80 ps, 0.85, -44.7 ps)  2.80          16.40       8.29
reset rise anti_phase  rst_asr        tt      core      6 (32.0 units)   56      8       6      0            0.13 (0.3 ps at 20 ps, 0.7, 7.5 ps)       0.03          0.50        0.06
reset rise anti_phase  rst_asr        tt      waveform  12               56      13      6      0            1.79 (-3.6 ps at 20 ps, 0.7, -25.9 ps)    0.22          1.88        0.54
reset rise anti_phase  rst_asr        tt      scalar    12               56      55      19     0            14.18 (28.4 ps at 80 ps, 0.85, 36.0 ps)   1.32          11.49       5.01
reset rise in_phase    rst_asr        tt      core      6 (32.0 units)   47      0       0      0            0.26 (-0.6 ps at 80 ps, 0.85, -44.4 ps)   0.07          0.28        0.11
reset rise in_phase    rst_asr        tt      waveform  12               47      32      0      0            3.21 (7.1 ps at 80 ps, 0.85, -44.4 ps)    1.07          7.36        0.91
reset rise in_phase    rst_asr        tt      scalar    12               47      47      0      0            13.61 (30.0 ps at 80 ps, 0.85, -44.4 ps)  3.59          19.34       10.39
=====================  =============  ======  ========  ===============  ======  ======  =====  ===========  ========================================  ============  ==========  ===========

By arc class
~~~~~~~~~~~~

=====================  ======  ========  ======  ======  =====  ===========  ============  ==========  ===========  ============================  ==============
arc class              corner  basis     points  misses  state  delay worst  delay median  slew worst  slew median  paired edges, worst error ps  unpaired edges
=====================  ======  ========  ======  ======  =====  ===========  ============  ==========  ===========  ============================  ==============
clock fall anti_phase  tt      core      52      3       3      0.49         0.04          0.87        0.06         4, 0.7                        0
clock fall anti_phase  tt      waveform  52      12      8      1.19         0.48          2.88        0.45         4, 3.7                        0
clock fall anti_phase  tt      scalar    52      51      10     11.79        0.52          12.06       2.87         0, none                       4
clock fall in_phase    tt      core      46      14      0      1.28         0.13          1.41        0.62         0, none                       0
clock fall in_phase    tt      waveform  46      24      0      1.87         0.65          1.36        0.82         0, none                       0
clock fall in_phase    tt      scalar    46      41      0      3.68         2.68          18.83       7.91         0, none                       0
clock rise anti_phase  tt      core      58      9       9      0.34         0.06          0.20        0.07         4, 3.8                        0
clock rise anti_phase  tt      waveform  58      26      5      1.38         0.72          9.32        0.77         4, 3.3                        0
clock rise anti_phase  tt      scalar    58      56      18     14.75        1.15          11.50       3.05         0, none                       4
clock rise in_phase    tt      core      48      8       0      0.95         0.09          1.23        0.25         0, none                       0
clock rise in_phase    tt      waveform  48      18      0      1.70         0.70          1.91        0.50         0, none                       0
clock rise in_phase    tt      scalar    48      45      0      4.39         3.52          22.28       3.39         0, none                       0
data fall anti_phase   tt      core      225     58      17     34.14        0.20          23.64       0.06         4, 3.0                        10
data fall anti_phase   tt      waveform  225     142     69     20.05        0.84          25.21       0.57         14, 8.1                       2
data fall anti_phase   tt      scalar    225     206     121    22.83        1.43          24.28       18.75        0, none                       14
data fall in_phase     tt      core      196     37      0      1.04         0.18          2.00        0.51         0, none                       0
data fall in_phase     tt      waveform  196     144     0      2.67         0.64          11.20       1.93         0, none                       0
data fall in_phase     tt      scalar    196     161     0      10.32        4.75          29.95       8.89         0, none                       0
data rise anti_phase   tt      core      232     23      12     34.78        0.10          1.12        0.10         2, 0.9                        11
data rise anti_phase   tt      waveform  232     85      36     20.05        0.44          27.33       0.52         13, 6.5                       0
data rise anti_phase   tt      scalar    232     217     136    22.27        5.61          22.29       19.56        0, none                       13
data rise in_phase     tt      core      203     32      0      0.57         0.09          2.58        0.37         0, none                       0
data rise in_phase     tt      waveform  203     139     0      3.34         1.07          5.86        1.27         0, none                       0
data rise in_phase     tt      scalar    203     181     0      7.26         3.29          35.15       6.41         0, none                       0
reset fall anti_phase  tt      core      46      8       4      0.14         0.05          0.24        0.05         0, none                       4
reset fall anti_phase  tt      waveform  46      25      3      1.70         0.33          2.03        0.99         2, 1.6                        2
reset fall anti_phase  tt      scalar    46      44      5      11.36        0.88          13.06       4.95         0, none                       2
reset fall in_phase    tt      core      45      0       0      0.33         0.11          0.36        0.16         0, none                       0
reset fall in_phase    tt      waveform  45      34      0      2.67         1.25          5.84        0.62         0, none                       0
reset fall in_phase    tt      scalar    45      45      0      11.18        2.80          16.40       8.29         0, none                       0
reset rise anti_phase  tt      core      56      8       6      0.13         0.03          0.50        0.06         2, 0.4                        2
reset rise anti_phase  tt      waveform  56      13      6      1.79         0.22          1.88        0.54         4, 2.8                        0
reset rise anti_phase  tt      scalar    56      55      19     14.18        1.32          11.49       5.01         0, none                       4
reset rise in_phase    tt      core      47      0       0      0.26         0.07          0.28        0.11         0, none                       0
reset rise in_phase    tt      waveform  47      32      0      3.21         1.07          7.36        0.91         0, none                       0
reset rise in_phase    tt      scalar    47      47      0      13.61        3.59          19.34       10.39        0, none                       0
=====================  ======  ========  ======  ======  =====  ===========  ============  ==========  ===========  ============================  ==============

Glitch peak
~~~~~~~~~~~

==============================  ======  ========  ===============  ======  ====================================  ==============  ===========================  =============
arc                             corner  basis     runs             points  near worst mV (at slew, ratio, skew)  near median mV  far worst mV                 far median mV
==============================  ======  ========  ===============  ======  ====================================  ==============  ===========================  =============
clk_icg_mixed glitch/held_low   tt      core      6 (21.9 units)   10      3.7 (80 ps, 0.85, 0.0 ps)             1.2             5.9 (80 ps, 0.85, 0.0 ps)    2.4
clk_icg_mixed glitch/held_low   tt      waveform  12               10      4.0 (80 ps, 0.85, -20.0 ps)           2.3             5.0 (80 ps, 0.85, 20.0 ps)   2.2
clk_icg_mixed glitch/held_low   tt      scalar    12               10      31.8 (80 ps, 0.85, 0.0 ps)            4.2             58.5 (80 ps, 0.85, 0.0 ps)   6.4
clk_icg_mixed glitch/held_high  tt      core      6 (21.9 units)   10      5.9 (80 ps, 0.85, 0.0 ps)             2.8             8.3 (80 ps, 0.85, 0.0 ps)    4.1
clk_icg_mixed glitch/held_high  tt      waveform  12               10      5.7 (80 ps, 0.85, -20.0 ps)           3.5             6.0 (80 ps, 0.85, -20.0 ps)  2.9
clk_icg_mixed glitch/held_high  tt      scalar    12               10      46.3 (80 ps, 0.85, 0.0 ps)            6.6             71.9 (80 ps, 0.85, 0.0 ps)   8.3
q_dffl glitch/held_low          tt      core      6 (59.6 units)   10      7.6 (80 ps, 0.85, 0.0 ps)             2.6             7.0 (80 ps, 0.85, 0.0 ps)    3.3
q_dffl glitch/held_low          tt      waveform  12               10      4.3 (80 ps, 0.85, 20.0 ps)            2.1             6.0 (80 ps, 0.85, 20.0 ps)   2.2
q_dffl glitch/held_low          tt      scalar    12               10      31.9 (80 ps, 0.85, 0.0 ps)            4.0             58.3 (80 ps, 0.85, 0.0 ps)   6.2
q_dffl glitch/held_high         tt      core      6 (59.6 units)   10      8.2 (80 ps, 0.85, 0.0 ps)             2.6             8.6 (80 ps, 0.85, 0.0 ps)    4.0
q_dffl glitch/held_high         tt      waveform  12               10      5.8 (80 ps, 0.85, 20.0 ps)            2.9             7.0 (80 ps, 0.85, 20.0 ps)   2.7
q_dffl glitch/held_high         tt      scalar    12               10      47.7 (80 ps, 0.85, 0.0 ps)            6.3             72.7 (80 ps, 0.85, 0.0 ps)   7.9
q_dhl glitch/held_low           tt      core      6 (49.8 units)   10      6.6 (80 ps, 0.85, 0.0 ps)             1.9             5.4 (80 ps, 0.85, 0.0 ps)    1.4
q_dhl glitch/held_low           tt      waveform  12               10      8.6 (80 ps, 0.85, -20.0 ps)           6.6             8.3 (80 ps, 0.85, -20.0 ps)  5.4
q_dhl glitch/held_low           tt      scalar    12               10      59.0 (80 ps, 0.85, 0.0 ps)            9.9             83.8 (80 ps, 0.85, 0.0 ps)   10.8
q_dhl glitch/held_high          tt      core      6 (49.8 units)   10      30.4 (20 ps, 0.7, -20.0 ps)           29.9            29.1 (20 ps, 0.7, -40.0 ps)  28.2
q_dhl glitch/held_high          tt      waveform  12               10      7.0 (80 ps, 0.85, 20.0 ps)            6.8             5.9 (80 ps, 0.85, 20.0 ps)   4.5
q_dhl glitch/held_high          tt      scalar    12               10      80.2 (80 ps, 0.85, 0.0 ps)            12.9            101.6 (80 ps, 0.85, 0.0 ps)  12.9
q_sdfh glitch/held_low          tt      core      6 (62.1 units)   10      12.7 (80 ps, 0.85, 0.0 ps)            6.5             10.3 (80 ps, 0.85, 0.0 ps)   6.2
q_sdfh glitch/held_low          tt      waveform  12               10      7.0 (80 ps, 0.85, 20.0 ps)            5.6             7.1 (80 ps, 0.85, 20.0 ps)   4.4
q_sdfh glitch/held_low          tt      scalar    12               10      56.0 (80 ps, 0.85, 0.0 ps)            9.0             79.7 (80 ps, 0.85, 0.0 ps)   10.1
q_sdfh glitch/held_high         tt      core      6 (62.1 units)   10      5.6 (80 ps, 0.85, 0.0 ps)             1.3             6.2 (80 ps, 0.85, 0.0 ps)    2.4
q_sdfh glitch/held_high         tt      waveform  12               10      6.2 (20 ps, 0.7, 20.0 ps)             5.8             6.0 (80 ps, 0.85, 20.0 ps)   4.6
q_sdfh glitch/held_high         tt      scalar    12               10      73.6 (80 ps, 0.85, 0.0 ps)            11.9            93.8 (80 ps, 0.85, 0.0 ps)   12.4
q_asr glitch/held_low           tt      core      6 (149.4 units)  10      8.8 (80 ps, 0.85, 0.0 ps)             4.2             7.3 (80 ps, 0.85, 0.0 ps)    3.8
q_asr glitch/held_low           tt      waveform  12               10      8.1 (80 ps, 0.85, -20.0 ps)           6.3             8.0 (80 ps, 0.85, -20.0 ps)  5.2
q_asr glitch/held_low           tt      scalar    12               10      58.5 (80 ps, 0.85, 0.0 ps)            9.6             83.3 (80 ps, 0.85, 0.0 ps)   10.6
q_asr glitch/held_high          tt      core      6 (149.4 units)  10      8.5 (80 ps, 0.85, 0.0 ps)             5.0             9.3 (80 ps, 0.85, 0.0 ps)    5.0
q_asr glitch/held_high          tt      waveform  12               10      6.6 (20 ps, 0.7, 20.0 ps)             6.1             6.1 (80 ps, 0.85, 20.0 ps)   4.3
q_asr glitch/held_high          tt      scalar    12               10      79.1 (80 ps, 0.85, 0.0 ps)            12.6            100.2 (80 ps, 0.85, 0.0 ps)  12.6
rst_asr glitch/held_low         tt      core      6 (32.0 units)   10      3.9 (80 ps, 0.85, 0.0 ps)             1.4             6.2 (80 ps, 0.85, 0.0 ps)    2.7
rst_asr glitch/held_low         tt      waveform  12               10      5.1 (80 ps, 0.85, 20.0 ps)            2.6             6.4 (80 ps, 0.85, 20.0 ps)   2.8
rst_asr glitch/held_low         tt      scalar    12               10      31.5 (80 ps, 0.85, 0.0 ps)            4.1             59.0 (80 ps, 0.85, 0.0 ps)   6.4
rst_asr glitch/held_high        tt      core      6 (32.0 units)   10      5.8 (80 ps, 0.85, 0.0 ps)             2.8             8.8 (80 ps, 0.85, 0.0 ps)    4.4
rst_asr glitch/held_high        tt      waveform  12               10      7.3 (80 ps, 0.85, 20.0 ps)            4.2             8.1 (80 ps, 0.85, 20.0 ps)   3.8
rst_asr glitch/held_high        tt      scalar    12               10      47.1 (80 ps, 0.85, 0.0 ps)            6.6             74.2 (80 ps, 0.85, 0.0 ps)   8.4
==============================  ======  ========  ===============  ======  ====================================  ==============  ===========================  =============

Edges
~~~~~

=====================  =============  ======  ===========  ===========  ==============  ===============  ===================  =================
arc class              net            corner  slew, ratio  states       direct edge ps  core ps (error)  waveform ps (error)  scalar ps (error)
=====================  =============  ======  ===========  ===========  ==============  ===============  ===================  =================
clock fall anti_phase  clk_icg_mixed  tt      20 ps, 0.7   1 to double  17.8 +- 1.0     17.1 (0.7)       18.1 (0.3)           none
clock fall anti_phase  clk_icg_mixed  tt      20 ps, 0.7   double to 1  19.8 +- 1.0     19.1 (0.7)       21.6 (1.8)           none
clock fall anti_phase  clk_icg_mixed  tt      80 ps, 0.85  1 to double  17.5 +- 1.0     16.9 (0.6)       19.4 (1.9)           none
clock fall anti_phase  clk_icg_mixed  tt      80 ps, 0.85  double to 1  24.2 +- 1.0     24.9 (0.7)       27.9 (3.7)           none
clock rise anti_phase  clk_icg_mixed  tt      20 ps, 0.7   1 to double  18.9 +- 1.0     19.2 (0.4)       19.7 (0.9)           none
clock rise anti_phase  clk_icg_mixed  tt      20 ps, 0.7   double to 1  30.0 +- 1.0     30.7 (0.8)       33.2 (3.3)           none
clock rise anti_phase  clk_icg_mixed  tt      80 ps, 0.85  1 to double  16.3 +- 1.0     14.7 (1.5)       17.2 (1.0)           none
clock rise anti_phase  clk_icg_mixed  tt      80 ps, 0.85  double to 1  39.4 +- 1.0     43.2 (3.8)       38.7 (0.7)           none
data fall anti_phase   q_asr          tt      20 ps, 0.7   1 to 2       84.0 +- 1.0     no reading       85.4 (1.4)           none
data fall anti_phase   q_asr          tt      20 ps, 0.7   2 to 1       109.6 +- 1.0    no reading       102.4 (7.2)          none
data fall anti_phase   q_asr          tt      80 ps, 0.85  1 to 2       87.6 +- 1.1     no reading       88.6 (1.0)           none
data fall anti_phase   q_asr          tt      80 ps, 0.85  2 to 1       none                             121.1 (miss)
data fall anti_phase   q_dffl         tt      20 ps, 0.7   1 to 2       76.6 +- 1.0     76.2 (0.4)       78.2 (1.6)           none
data fall anti_phase   q_dffl         tt      20 ps, 0.7   2 to 1       84.2 +- 0.6     81.2 (3.0)       82.2 (2.0)           none
data fall anti_phase   q_dffl         tt      80 ps, 0.85  1 to 2       80.3 +- 1.0     no reading       82.3 (2.0)           none
data fall anti_phase   q_dffl         tt      80 ps, 0.85  2 to 1       93.8 +- 1.0     no reading       90.3 (3.5)           none
data fall anti_phase   q_dhl          tt      20 ps, 0.7   1 to 2       41.8 +- 1.0     no reading       43.4 (1.6)           none
data fall anti_phase   q_dhl          tt      20 ps, 0.7   2 to 1       64.4 +- 1.0     no reading       62.4 (2.0)           none
data fall anti_phase   q_dhl          tt      80 ps, 0.85  1 to 2       42.4 +- 1.0     no reading       42.9 (0.6)           none
data fall anti_phase   q_dhl          tt      80 ps, 0.85  2 to 1       none                             80.4 (miss)
data fall anti_phase   q_sdfh         tt      20 ps, 0.7   1 to 2       77.4 +- 1.0     76.2 (1.1)       78.2 (0.9)           none
data fall anti_phase   q_sdfh         tt      20 ps, 0.7   2 to 1       101.5 +- 1.0    100.2 (1.3)      97.7 (3.8)           none
data fall anti_phase   q_sdfh         tt      80 ps, 0.85  1 to 2       78.8 +- 1.0     no reading       80.9 (2.1)           none
data fall anti_phase   q_sdfh         tt      80 ps, 0.85  2 to 1       124.0 +- 1.0    no reading       115.9 (8.1)          none
data rise anti_phase   q_asr          tt      20 ps, 0.7   1 to 2       81.6 +- 1.0     no reading       82.2 (0.7)           none
data rise anti_phase   q_asr          tt      20 ps, 0.7   2 to 1       130.3 +- 1.0    no reading       123.7 (6.5)          none
data rise anti_phase   q_asr          tt      80 ps, 0.85  1 to 2       81.4 +- 1.0     no reading       84.0 (2.6)           none
data rise anti_phase   q_dffl         tt      20 ps, 0.7   1 to 2       67.8 +- 1.0     68.7 (0.9)       69.2 (1.4)           none
data rise anti_phase   q_dffl         tt      20 ps, 0.7   2 to 1       82.2 +- 1.0     82.2 (0.0)       83.7 (1.5)           none
data rise anti_phase   q_dffl         tt      80 ps, 0.85  1 to 2       71.6 +- 0.8     no reading       72.9 (1.2)           none
data rise anti_phase   q_dffl         tt      80 ps, 0.85  2 to 1       98.8 +- 1.0     no reading       96.9 (1.9)           none
data rise anti_phase   q_dhl          tt      20 ps, 0.7   1 to 2       40.2 +- 1.0     no reading       42.2 (1.9)           none
data rise anti_phase   q_dhl          tt      20 ps, 0.7   2 to 1       88.1 +- 1.0     no reading       85.2 (2.9)           none
data rise anti_phase   q_dhl          tt      80 ps, 0.85  1 to 2       38.2 +- 1.0     no reading       39.9 (1.7)           none
data rise anti_phase   q_sdfh         tt      20 ps, 0.7   1 to 2       77.6 +- 1.0     no reading       78.2 (0.7)           none
data rise anti_phase   q_sdfh         tt      20 ps, 0.7   2 to 1       123.4 +- 1.0    no reading       117.2 (6.2)          none
data rise anti_phase   q_sdfh         tt      80 ps, 0.85  1 to 2       77.1 +- 1.0     no reading       79.3 (2.2)           none
reset fall anti_phase  rst_asr        tt      20 ps, 0.7   1 to double  none            5.9 (miss)
reset fall anti_phase  rst_asr        tt      20 ps, 0.7   1 to double  none                             6.9 (miss)
reset fall anti_phase  rst_asr        tt      20 ps, 0.7   double to 1  none            7.9 (miss)
reset fall anti_phase  rst_asr        tt      20 ps, 0.7   double to 1  none                             8.9 (miss)
reset fall anti_phase  rst_asr        tt      80 ps, 0.85  1 to double  9.5 +- 1.0      no reading       11.1 (1.6)           none
reset fall anti_phase  rst_asr        tt      80 ps, 0.85  double to 1  15.7 +- 1.2     no reading       16.6 (0.9)           none
reset rise anti_phase  rst_asr        tt      20 ps, 0.7   1 to double  7.5 +- 1.0      7.9 (0.4)        9.4 (1.9)            none
reset rise anti_phase  rst_asr        tt      20 ps, 0.7   double to 1  19.0 +- 1.0     18.9 (0.1)       19.4 (0.4)           none
reset rise anti_phase  rst_asr        tt      80 ps, 0.85  1 to double  12.7 +- 1.0     no reading       13.7 (1.0)           none
reset rise anti_phase  rst_asr        tt      80 ps, 0.85  double to 1  35.0 +- 1.0     no reading       32.2 (2.8)           none
=====================  =============  ======  ===========  ===========  ==============  ===============  ===================  =================

Switch factors
~~~~~~~~~~~~~~

=====================  =============  ======  ===========  ===========================  ============================  ============================  ============================
arc class              net            corner  slew, ratio  direct k, dCc/Cc at skew ps  core (delay ratio)            waveform (delay ratio)        scalar (delay ratio)
=====================  =============  ======  ===========  ===========================  ============================  ============================  ============================
clock fall anti_phase  clk_icg_mixed  tt      20 ps, 0.7   2.47, 1.57 at 12.8           2.48, 1.58 at 13.6 (0.01)     2.54, 1.74 at 18.1 (0.38)     2.58, 1.72 at -0.7 (0.30)
clock fall anti_phase  clk_icg_mixed  tt      80 ps, 0.85  2.58, 1.68 at 17.8           2.58, 1.69 at 16.6 (0.16)     2.67, 1.84 at 18.8 (0.92)     2.57, 1.67 at 13.7 (0.08)
clock fall in_phase    clk_icg_mixed  tt      20 ps, 0.7   -0.37, -1.25 at -16.1        -0.40, -1.29 at -17.1 (0.28)  -0.43, -1.21 at -20.0 (0.50)  -0.07, -0.90 at -27.1 (1.24)
clock fall in_phase    clk_icg_mixed  tt      80 ps, 0.85  -0.51, -1.39 at -24.1        -0.64, -1.51 at -25.7 (1.11)  -0.47, -1.28 at -25.4 (0.90)  -0.01, -0.89 at -13.6 (3.57)
clock rise anti_phase  clk_icg_mixed  tt      20 ps, 0.7   2.83, 1.92 at 19.6           2.83, 1.93 at 18.7 (0.04)     2.91, 2.12 at 19.6 (0.58)     2.65, 1.79 at 2.1 (1.63)
clock rise anti_phase  clk_icg_mixed  tt      80 ps, 0.85  2.81, 1.92 at 15.8           2.79, 1.90 at 14.2 (0.33)     2.89, 2.06 at 17.3 (1.01)     2.66, 1.77 at 13.7 (1.24)
clock rise in_phase    clk_icg_mixed  tt      20 ps, 0.7   -0.32, -1.23 at -14.1        -0.34, -1.26 at -14.7 (0.21)  -0.34, -1.15 at -17.3 (0.25)  0.13, -0.75 at -29.8 (2.48)
clock rise in_phase    clk_icg_mixed  tt      80 ps, 0.85  -0.36, -1.27 at -21.8        -0.45, -1.35 at -23.8 (0.83)  -0.31, -1.16 at -23.0 (1.06)  0.17, -0.74 at -18.7 (4.44)
data fall anti_phase   q_asr          tt      20 ps, 0.7   2.88, 1.85 at 106.7          none                          2.66, 1.60 at 97.2 (2.50)     2.62, 1.54 at 64.6 (3.16)
data fall anti_phase   q_asr          tt      80 ps, 0.85  3.30, 2.23 at 131.2          none                          2.90, 1.85 at 119.9 (3.44)    2.60, 1.54 at 80.1 (6.21)
data fall anti_phase   q_dffl         tt      20 ps, 0.7   2.52, 1.46 at 77.8           2.47, 1.40 at 38.9 (1.15)     2.42, 1.33 at 75.7 (1.09)     2.48, 1.38 at 60.2 (0.68)
data fall anti_phase   q_dffl         tt      80 ps, 0.85  2.59, 1.51 at 91.4           none                          2.44, 1.37 at 87.4 (1.46)     2.46, 1.38 at 77.5 (1.30)
data fall anti_phase   q_dhl          tt      20 ps, 0.7   2.97, 2.02 at 61.7           none                          2.87, 1.94 at 59.6 (0.93)     2.65, 1.72 at 22.4 (3.19)
data fall anti_phase   q_dhl          tt      80 ps, 0.85  3.52, 2.57 at 84.0           none                          3.30, 2.36 at 79.9 (1.75)     2.66, 1.71 at 35.0 (6.71)
data fall anti_phase   q_sdfh         tt      20 ps, 0.7   2.93, 1.92 at 98.3           2.95, 1.92 at 98.3 (0.11)     2.83, 1.82 at 94.1 (1.06)     2.64, 1.62 at 56.9 (3.25)
data fall anti_phase   q_sdfh         tt      80 ps, 0.85  3.37, 2.35 at 122.9          none                          3.08, 2.08 at 114.7 (2.30)    2.64, 1.62 at 72.3 (6.22)
data fall in_phase     q_asr          tt      20 ps, 0.7   -0.97, -1.99 at 20.2         -0.85, -1.92 at 20.8 (0.38)   -0.90, -1.95 at 18.1 (0.83)   -0.85, -1.91 at 19.1 (0.40)
data fall in_phase     q_asr          tt      80 ps, 0.85  -0.64, -1.69 at 19.7         -0.66, -1.68 at 21.1 (0.44)   -0.65, -1.68 at 17.3 (0.06)   -0.86, -1.91 at 34.6 (2.67)
data fall in_phase     q_dffl         tt      20 ps, 0.7   -1.14, -2.19 at 20.2         -1.12, -2.17 at 21.4 (1.22)   -0.92, -1.99 at 22.0 (0.64)   -0.99, -2.07 at 19.4 (0.09)
data fall in_phase     q_dffl         tt      80 ps, 0.85  -1.00, -2.06 at 20.5         -1.14, -2.15 at 22.6 (1.08)   -0.74, -1.79 at 21.6 (2.64)   -1.01, -2.08 at 36.7 (0.12)
data fall in_phase     q_dhl          tt      20 ps, 0.7   -0.72, -1.66 at -11.7        -0.72, -1.67 at -11.7 (0.33)  -0.60, -1.51 at -11.0 (0.82)  -0.67, -1.59 at -12.5 (0.08)
data fall in_phase     q_dhl          tt      80 ps, 0.85  -0.62, -1.56 at -15.3        -0.63, -1.55 at -14.6 (0.02)  -0.53, -1.46 at -17.8 (1.33)  -0.64, -1.58 at -0.4 (0.32)
data fall in_phase     q_sdfh         tt      20 ps, 0.7   -0.97, -1.96 at 14.4         -0.89, -1.91 at 14.9 (0.27)   -0.92, -1.91 at 13.6 (0.60)   -0.88, -1.89 at 13.3 (0.37)
data fall in_phase     q_sdfh         tt      80 ps, 0.85  -0.70, -1.71 at 13.7         -0.71, -1.70 at 15.0 (0.36)   -0.69, -1.68 at 11.7 (0.30)   -0.89, -1.90 at 28.7 (2.21)
data rise anti_phase   q_asr          tt      20 ps, 0.7   3.61, 2.61 at 128.2          none                          3.35, 2.36 at 122.5 (1.87)    2.68, 1.67 at 63.4 (7.24)
data rise anti_phase   q_asr          tt      80 ps, 0.85  3.74, 2.73 at 137.6          none                          3.67, 2.67 at 137.6 (0.44)    2.68, 1.67 at 78.8 (7.76)
data rise anti_phase   q_dffl         tt      20 ps, 0.7   2.89, 1.88 at 80.9           2.91, 1.89 at 80.1 (0.28)     2.86, 1.84 at 81.8 (0.33)     2.54, 1.51 at 52.2 (3.18)
data rise anti_phase   q_dffl         tt      80 ps, 0.85  3.25, 2.23 at 98.4           none                          3.10, 2.08 at 95.5 (1.27)     2.54, 1.51 at 69.7 (6.43)
data rise anti_phase   q_dhl          tt      20 ps, 0.7   3.76, 2.82 at 87.6           none                          3.55, 2.64 at 83.8 (1.38)     2.73, 1.81 at 23.5 (7.37)
data rise anti_phase   q_dhl          tt      80 ps, 0.85  3.92, 2.98 at 92.8           none                          3.85, 2.93 at 92.6 (0.46)     2.74, 1.80 at 35.2 (7.93)
data rise anti_phase   q_sdfh         tt      20 ps, 0.7   3.62, 2.64 at 122.4          none                          3.34, 2.37 at 115.8 (2.05)    2.71, 1.73 at 58.3 (7.02)
data rise anti_phase   q_sdfh         tt      80 ps, 0.85  3.90, 2.91 at 136.7          none                          3.80, 2.83 at 136.5 (0.54)    2.72, 1.73 at 73.4 (8.13)
data rise in_phase     q_asr          tt      20 ps, 0.7   -0.84, -1.85 at 15.5         -0.80, -1.84 at 16.1 (0.19)   -0.63, -1.63 at 16.5 (1.48)   -0.76, -1.78 at 14.4 (0.18)
data rise in_phase     q_asr          tt      80 ps, 0.85  -0.65, -1.67 at 15.8         -0.68, -1.68 at 17.3 (0.31)   -0.48, -1.48 at 15.7 (2.20)   -0.77, -1.79 at 29.9 (1.46)
data rise in_phase     q_dffl         tt      20 ps, 0.7   -0.82, -1.84 at 18.2         -0.87, -1.90 at 17.3 (0.66)   -0.71, -1.74 at 19.8 (0.01)   -0.50, -1.55 at 11.3 (1.64)
data rise in_phase     q_dffl         tt      80 ps, 0.85  -0.76, -1.80 at 16.9         -0.97, -1.97 at 16.2 (0.24)   -0.54, -1.57 at 21.6 (2.42)   -0.52, -1.56 at 28.9 (2.60)
data rise in_phase     q_dhl          tt      20 ps, 0.7   -0.52, -1.46 at -13.2        -0.53, -1.49 at -14.7 (0.52)  -0.46, -1.38 at -13.8 (0.38)  -0.41, -1.34 at -18.9 (0.83)
data rise in_phase     q_dhl          tt      80 ps, 0.85  -0.55, -1.50 at -21.7        -0.58, -1.53 at -21.2 (0.63)  -0.36, -1.29 at -18.9 (2.79)  -0.39, -1.34 at -7.7 (2.15)
data rise in_phase     q_sdfh         tt      20 ps, 0.7   -0.83, -1.81 at 11.9         -0.80, -1.80 at 12.5 (0.02)   -0.64, -1.62 at 14.2 (1.35)   -0.75, -1.75 at 10.9 (0.10)
data rise in_phase     q_sdfh         tt      80 ps, 0.85  -0.68, -1.68 at 12.0         -0.70, -1.68 at 13.5 (0.24)   -0.51, -1.49 at 12.0 (2.24)   -0.76, -1.75 at 26.0 (0.89)
reset fall anti_phase  rst_asr        tt      20 ps, 0.7   2.44, 1.56 at 1.7            2.45, 1.56 at 2.2 (0.08)      2.43, 1.61 at 3.8 (0.07)      2.68, 1.81 at -11.2 (1.42)
reset fall anti_phase  rst_asr        tt      80 ps, 0.85  2.38, 1.31 at 10.0           none                          2.56, 1.72 at 11.0 (0.18)     2.33, 1.26 at 6.2 (0.39)
reset fall in_phase    rst_asr        tt      20 ps, 0.7   -0.57, -1.43 at -30.0        -0.56, -1.44 at -30.3 (0.10)  -0.43, -1.21 at -28.2 (0.63)  -0.25, -1.08 at -36.9 (1.15)
reset fall in_phase    rst_asr        tt      80 ps, 0.85  -1.05, -2.10 at -44.7        -1.05, -2.10 at -43.8 (0.05)  -1.65, -2.48 at -45.7 (2.26)  0.25, -0.80 at -28.5 (11.92)
reset rise anti_phase  rst_asr        tt      20 ps, 0.7   2.82, 1.94 at 8.1            2.82, 1.93 at 7.3 (0.00)      2.75, 1.93 at 9.4 (0.45)      2.70, 1.83 at -9.4 (0.67)
reset rise anti_phase  rst_asr        tt      80 ps, 0.85  2.61, 1.55 at 12.0           none                          2.75, 1.89 at 13.4 (0.46)     2.46, 1.40 at 10.9 (1.54)
reset rise in_phase    rst_asr        tt      20 ps, 0.7   -0.44, -1.33 at -26.9        -0.44, -1.34 at -27.3 (0.07)  -0.30, -1.15 at -24.7 (0.81)  0.05, -0.83 at -38.8 (2.70)
reset rise in_phase    rst_asr        tt      80 ps, 0.85  -1.10, -2.18 at -44.4        -1.12, -2.19 at -43.8 (0.08)  -1.45, -2.32 at -42.0 (3.09)  0.41, -0.66 at -29.4 (13.90)
=====================  =============  ======  ===========  ===========================  ============================  ============================  ============================

Arcs that no basis brings within the bound
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=============================  ======  ========================================  =================================  =================================
arc                            corner  core: misses, worst delay and slew ratio  waveform                           scalar
=============================  ======  ========================================  =================================  =================================
clk_icg_mixed fall/anti_phase  tt      3 of 52, delay 0.49, slew 0.87            12 of 52, delay 1.19, slew 2.88    51 of 52, delay 11.79, slew 12.06
clk_icg_mixed fall/in_phase    tt      14 of 46, delay 1.28, slew 1.41           24 of 46, delay 1.87, slew 1.36    41 of 46, delay 3.68, slew 18.83
clk_icg_mixed rise/anti_phase  tt      9 of 58, delay 0.34, slew 0.20            26 of 58, delay 1.38, slew 9.32    56 of 58, delay 14.75, slew 11.50
clk_icg_mixed rise/in_phase    tt      8 of 48, delay 0.95, slew 1.23            18 of 48, delay 1.70, slew 1.91    45 of 48, delay 4.39, slew 22.28
q_asr fall/anti_phase          tt      8 of 56, delay 19.98, slew 1.95           49 of 56, delay 20.05, slew 25.21  49 of 56, delay 19.20, slew 24.28
q_asr rise/anti_phase          tt      5 of 59, delay 34.54, slew 1.12           21 of 59, delay 20.02, slew 27.33  54 of 59, delay 22.27, slew 22.29
q_dffl fall/anti_phase         tt      38 of 53, delay 15.79, slew 2.07          30 of 53, delay 15.79, slew 15.36  50 of 53, delay 14.44, slew 10.69
q_dffl fall/in_phase           tt      17 of 48, delay 1.04, slew 2.00           41 of 48, delay 2.67, slew 5.94    38 of 48, delay 6.51, slew 18.25
q_dffl rise/anti_phase         tt      6 of 58, delay 23.77, slew 0.70           18 of 58, delay 20.05, slew 17.74  56 of 58, delay 15.87, slew 10.96
q_dffl rise/in_phase           tt      11 of 48, delay 0.42, slew 2.58           30 of 48, delay 3.34, slew 5.71    45 of 48, delay 4.70, slew 20.63
q_dhl fall/anti_phase          tt      4 of 54, delay 1.04, slew 0.14            27 of 54, delay 20.05, slew 4.67   49 of 54, delay 17.94, slew 19.62
q_dhl fall/in_phase            tt      19 of 48, delay 0.26, slew 1.31           37 of 48, delay 1.75, slew 2.03    40 of 48, delay 6.48, slew 26.38
q_dhl rise/anti_phase          tt      6 of 56, delay 34.78, slew 0.20           20 of 56, delay 19.96, slew 23.79  51 of 56, delay 21.86, slew 19.59
q_dhl rise/in_phase            tt      21 of 51, delay 0.57, slew 2.13           29 of 51, delay 2.95, slew 5.86    46 of 51, delay 6.40, slew 33.01
q_sdfh fall/anti_phase         tt      8 of 62, delay 34.14, slew 23.64          36 of 62, delay 20.03, slew 22.08  58 of 62, delay 22.83, slew 21.49
q_sdfh fall/in_phase           tt      1 of 50, delay 0.39, slew 1.03            33 of 50, delay 1.37, slew 11.20   42 of 50, delay 9.91, slew 29.95
q_sdfh rise/anti_phase         tt      6 of 59, delay 34.01, slew 0.37           26 of 59, delay 20.01, slew 6.96   56 of 59, delay 22.08, slew 20.98
rst_asr fall/anti_phase        tt      8 of 46, delay 0.14, slew 0.24            25 of 46, delay 1.70, slew 2.03    44 of 46, delay 11.36, slew 13.06
rst_asr rise/anti_phase        tt      8 of 56, delay 0.13, slew 0.50            13 of 56, delay 1.79, slew 1.88    55 of 56, delay 14.18, slew 11.49
=============================  ======  ========================================  =================================  =================================

Glitch arcs that no basis brings within 10 mV
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

None.

.. end generated other nets

Slews between the characterised ones
------------------------------------

Between training slews the driver tables are blended linearly in slew with their time axes aligned at
the input crossing. With the drivers characterised at 10, 40 and 80 ps only, the 20 ps rows of the
sweep are solved on a blend of the 10 and 40 ps tables. The table below compares that with the
configured allocation, on the core's points at 20 ps (``scripts/slew-blend-record.sh``, part of ``make
study``). A point misses as in the scores above.

.. include:: surrogate/slew-blend.rst

The blend gives the same misses at 20 ps on seven of the eight arcs and three more on q_dffh rise
anti-phase (7 against 4), holds the delay change about as well (worst 0.37 to 0.98 of the bound against
0.22 to 1.04), and loses the slew change of clk_icg rise anti-phase (11.15 against 0.33). So the four
training slews are kept, for four driver runs and six runs per net. A unit test measures the blend on the
currents alone: tables at 40 and 80 ps blended at 57 ps differ from a run at 57 ps by 12 to 17% of the
peak current, 19 to 25 ps after the input crossing, where the two tables switch at different times
(``DISABLED_BlendAcrossTheLastSlewInterval``). Aligning at the output stage's gate midpoint instead
brought that to 4% in a trial whose code was not committed.

Error histograms
----------------

Each arc class over both nets' corners and every coupled run of the sweep, the error as a ratio to the
bound (the last bin holds 5 and over). The numbers are in the CSV of the same name beside each PNG.
The glitch histograms are in mV over both held levels, nets and corners.

.. image:: surrogate/clock_rise_anti_phase_delay.png
.. image:: surrogate/clock_rise_in_phase_delay.png
.. image:: surrogate/clock_fall_anti_phase_delay.png
.. image:: surrogate/clock_fall_in_phase_delay.png
.. image:: surrogate/data_rise_anti_phase_delay.png
.. image:: surrogate/data_rise_in_phase_delay.png
.. image:: surrogate/data_fall_anti_phase_delay.png
.. image:: surrogate/data_fall_in_phase_delay.png
.. image:: surrogate/glitch_near.png
.. image:: surrogate/glitch_far.png

The slew change histograms are ``surrogate/*_slew.png`` with their CSV.

Performance
-----------

``kaptra benchmark --net NET --corner tt --workers 2`` (``make benchmark`` for clk_icg) at commit
6f82aff fits the three bases of the net from their runs in the cache, times 1000 evaluations of the
rise anti-phase arc at 20 ps, 0.7 and the middle of the window, and one ngspice run of the same point
with no cache on one worker. A core evaluation is one solve of the three lines with the receiver stages
(about 2,000 steps of 0.25 ps) and the bench's measurement of its waveforms.

=======  ========  =================  ===============  ==========================  ==============================
net      basis     evaluation         ngspice run      ngspice over evaluation     runs per arc against the sweep
=======  ========  =================  ===============  ==========================  ==============================
clk_icg  core      4,960 us           3.10 s           624                         6 against 144 (24 times fewer)
clk_icg  waveform  232 us             3.10 s           13,356                      12 against 144 (12 times fewer)
clk_icg  scalar    87 us              3.10 s           35,654                      12 against 144
q_dffh   core      7,139 us           1.45 s           202                         6 against 144
q_dffh   waveform  207 us             1.45 s           6,986                       12 against 144
q_dffh   scalar    75 us              1.45 s           19,225                      12 against 144
=======  ========  =================  ===============  ==========================  ==============================

At tt the core reaches a median delay change error of 0.04 (clk_icg) and 0.08 (q_dffh) of the bound,
with worsts of 1.28 and 34.09, the waveform basis 0.30 and 0.56 (worsts 1.88 and 20.06) and the scalar
basis 1.74 and 2.38 (worsts 14.76 and 22.08). The core misses the plan's speed of 1,000 times an
ngspice run by a factor of 2 to 5. The solver alone takes about 0.5 ms per 2,400 steps with linear test
drivers, and most of the rest goes into the driver and stage tables' interpolation, which recomputes
its slopes at every call. Loading took 5.2 s (clk_icg) and 2.2 s (q_dffh), most of it the core's
grounded solves and the reading of its characterisation runs.

Weaknesses
----------

Of the driver basis core:

- The anti-phase data arcs still miss at their edge, by up to 57 times the bound (q_dffh rise at ss,
  114.5 ps at 20 ps, 0.7 and 195.9 ps of skew), where the push-back dip either clears the threshold or
  does not. The core has no regression on top yet, and the edge placement is the next issue.
- At 12 points per q_dffh anti-phase arc at tt (ratio 0.7 and 0.85, skews near 10 and 25 ps) the core
  gives no reading, so the solve or the measurement stopped there with an error. Which of the two,
  and whether a line left the held levels of -0.3 to 1.0 V, was not read out.
- q_dhl held high misses its glitch by 25 to 30 mV at every point (median 28 to 30 mV), while held low
  is within 6.6 mV. The table start was moved from 160 to 250 ps in a trial, which gave 25 mV, so
  settling of the uic start is not the whole cause. The cause was not found.
- q_dffh held low at ss misses its glitch by up to 22.9 mV (near end, 80 ps, 0.85).
- The characterisation misses the CPU target of 60 bench-run units on q_dffh, q_dffl, q_sdfh and
  q_asr, and the evaluation misses 1,000 times an ngspice run, both above.
- The receiver stage alone misses its own check against ngspice: 48.9 mV on the DFFHQNx1 CLK stage
  node, 68.3 mV on the D stage node and 5.2% on the D pin charge (listed misses of the unit tests). A
  constant ``Cm`` and ``Cn`` cannot follow the next stage's slow tail or the stack nodes that D gates.
- ``C(Vo)`` from the input-held ramps is largely the output stage's gate following the output, and it
  depends on the ramp rate by about 3%.

Of the regressions:

- Slew change is the weakest figure: medians up to 2.15 of the bound on the q_dffh anti-phase arcs.
  The slew levels sit where the frozen noise and the aggressor movement terms are least exact.
- The q_dffh anti-phase edges that pair with direct ones lie within 0.1 to 11.3 ps of skew of them, a
  point between the direct and the modelled edge misses by up to 20 times the bound, and q_dffh fall
  at 80 ps and 0.85 has a modelled edge that the direct sweep does not have at both corners.
- A fitted arc does not read back all its own coupled training runs within the bound: clk_icg rise
  anti-phase at tt misses by 3.0 ps (bound 2 ps) at 10 ps, 0.3 (the test
  ``DISABLED_CoupledRunsReadBackWithinTheBound`` shows it).
- The correction coefficients are fitted per arc and corner on four runs and are empirical. The
  first-order hold, which tried the physical form of the same effect, was not committed.
- The scalar basis scores show what this allocation buys, not the best a scalar fit can do with more
  runs.
- The study covers clk_icg and q_dffh at tt and ss, and the six other nets at tt at two pairs each.
  ff was not swept.
- A matched edge is listed with its distance but never judged, so a pair 40 ps apart is not a miss in
  itself. An unmatched direct edge costs only the state mismatches of the sweep points between it
  and the model's state change, and none when no point lies there.
- The grounded line of a waveform arc follows the model's quiet delay at the arc's training slews
  (10, 20, 40 and 80 ps) and is linear in slew between them, so at slews between the training ones
  it was not compared with a grounded run.
