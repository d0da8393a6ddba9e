Surrogate study
===============

Chosen basis
------------

We recommend the **waveform basis** for the model. It rebuilds the receiver waveform from a quiet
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

.. begin generated scores

These tables were generated by ``kaptra study --report doc/surrogate --workers 6`` at commit de051e0 (520 training runs: 0 simulated, 488 from cache entries of earlier runs, 32 repeats within this run, 12 s), against these sweeps::

   sweep clk_icg tt: 1176 rows, 0 ngspice runs, 1176 from cache entries of earlier runs, 0 repeats within this run, 40 double edges, 4 s, 6 workers, commit de051e0
   sweep q_dffh tt: 1215 rows, 0 ngspice runs, 1179 from cache entries of earlier runs, 36 repeats within this run, 0 double edges, 4 s, 6 workers, commit de051e0
   sweep clk_icg ss: 1213 rows, 0 ngspice runs, 1211 from cache entries of earlier runs, 2 repeats within this run, 45 double edges, 4 s, 6 workers, commit de051e0
   sweep q_dffh ss: 1281 rows, 0 ngspice runs, 1244 from cache entries of earlier runs, 37 repeats within this run, 0 double edges, 5 s, 6 workers, commit de051e0

Delay and slew change
~~~~~~~~~~~~~~~~~~~~~

=====================  =======  ======  ========  ====  ======  ======  =====  ===========  =========================================  ============  ==========  ===========
arc class              net      corner  basis     runs  points  misses  state  extra edges  delay worst (at slew, ratio, skew)         delay median  slew worst  slew median
=====================  =======  ======  ========  ====  ======  ======  =====  ===========  =========================================  ============  ==========  ===========
clock fall anti_phase  clk_icg  ss      scalar    12    214     196     8      0            17.07 (34.1 ps at 80 ps, 0.85, 30.7 ps)    1.42          15.04       4.22
clock fall anti_phase  clk_icg  ss      waveform  12    214     51      4      0            1.69 (3.4 ps at 20 ps, 0.7, 24.1 ps)       0.20          2.03        0.68
clock fall anti_phase  clk_icg  tt      scalar    12    206     176     11     0            11.80 (23.6 ps at 80 ps, 0.85, 25.0 ps)    0.93          13.55       2.52
clock fall anti_phase  clk_icg  tt      waveform  12    206     38      6      0            1.55 (3.1 ps at 20 ps, 0.7, 17.8 ps)       0.09          3.03        0.39
clock fall in_phase    clk_icg  ss      scalar    12    208     192     0      0            6.68 (-13.4 ps at 10 ps, 0.85, 30.8 ps)    2.29          24.28       3.11
clock fall in_phase    clk_icg  ss      waveform  12    208     121     0      0            2.05 (4.1 ps at 80 ps, 0.85, -10.4 ps)     0.64          3.22        0.96
clock fall in_phase    clk_icg  tt      scalar    12    200     179     0      0            3.88 (-7.8 ps at 10 ps, 0.85, 23.6 ps)     1.86          19.03       3.16
clock fall in_phase    clk_icg  tt      waveform  12    200     60      0      0            1.88 (3.8 ps at 80 ps, 0.85, -9.0 ps)      0.42          2.93        0.73
clock rise anti_phase  clk_icg  ss      scalar    12    226     208     37     0            22.48 (45.0 ps at 80 ps, 0.85, 65.6 ps)    1.61          18.28       3.17
clock rise anti_phase  clk_icg  ss      waveform  12    226     115     6      0            2.00 (4.0 ps at 10 ps, 0.5, 26.2 ps)       0.66          16.37       0.88
clock rise anti_phase  clk_icg  tt      scalar    12    214     187     29     0            14.76 (29.5 ps at 80 ps, 0.85, 40.2 ps)    1.12          13.10       2.85
clock rise anti_phase  clk_icg  tt      waveform  12    214     56      6      2            1.49 (3.0 ps at 20 ps, 0.7, 19.8 ps)       0.45          10.04       0.26
clock rise in_phase    clk_icg  ss      scalar    12    213     195     0      0            7.53 (-15.1 ps at 10 ps, 0.85, 42.5 ps)    3.43          32.59       3.08
clock rise in_phase    clk_icg  ss      waveform  12    213     130     0      0            2.22 (4.4 ps at 40 ps, 0.85, -8.1 ps)      0.55          9.48        1.06
clock rise in_phase    clk_icg  tt      scalar    12    204     189     0      0            4.38 (8.8 ps at 80 ps, 0.85, -21.4 ps)     2.29          22.45       2.72
clock rise in_phase    clk_icg  tt      waveform  12    204     84      0      0            1.73 (3.5 ps at 40 ps, 0.85, -7.1 ps)      0.41          3.14        0.79
data fall anti_phase   q_dffh   ss      scalar    12    238     220     57     0            28.08 (56.2 ps at 10 ps, 0.7, 157.6 ps)    0.85          23.60       22.26
data fall anti_phase   q_dffh   ss      waveform  12    238     214     29     1            20.13 (-62.8 ps at 80 ps, 0.7, 139.1 ps)   1.35          33.28       1.89
data fall anti_phase   q_dffh   tt      scalar    12    220     195     55     0            18.75 (37.5 ps at 80 ps, 0.7, 105.0 ps)    0.85          22.49       16.14
data fall anti_phase   q_dffh   tt      waveform  12    220     188     25     1            20.06 (-42.7 ps at 20 ps, 0.7, 96.8 ps)    0.76          23.51       2.15
data fall in_phase     q_dffh   ss      scalar    12    220     207     0      0            11.26 (-22.5 ps at 10 ps, 0.85, 119.2 ps)  3.83          40.87       4.49
data fall in_phase     q_dffh   ss      waveform  12    220     139     0      0            1.67 (-4.2 ps at 40 ps, 0.5, 29.4 ps)      0.28          5.51        1.47
data fall in_phase     q_dffh   tt      scalar    12    208     198     0      0            10.03 (-20.6 ps at 80 ps, 0.85, 19.1 ps)   2.96          28.19       3.86
data fall in_phase     q_dffh   tt      waveform  12    208     96      0      0            2.74 (-5.5 ps at 40 ps, 0.5, 17.9 ps)      0.39          9.38        0.67
data rise anti_phase   q_dffh   ss      scalar    12    244     236     102    0            34.92 (69.8 ps at 10 ps, 0.7, 197.1 ps)    2.53          21.96       21.19
data rise anti_phase   q_dffh   ss      waveform  12    244     187     21     0            20.07 (-60.8 ps at 40 ps, 0.5, 140.0 ps)   0.78          41.06       1.78
data rise anti_phase   q_dffh   tt      scalar    12    223     202     81     0            22.08 (44.2 ps at 10 ps, 0.7, 128.1 ps)    2.27          21.28       20.26
data rise anti_phase   q_dffh   tt      waveform  12    223     159     15     0            20.00 (-64.5 ps at 80 ps, 0.7, 113.2 ps)   0.56          26.23       2.02
data rise in_phase     q_dffh   ss      scalar    12    227     217     0      0            11.02 (-22.0 ps at 80 ps, 0.85, 133.5 ps)  4.96          53.04       4.12
data rise in_phase     q_dffh   ss      waveform  12    227     141     0      0            2.08 (4.8 ps at 10 ps, 0.5, 41.3 ps)       0.71          7.46        1.41
data rise in_phase     q_dffh   tt      scalar    12    212     202     0      0            7.14 (14.3 ps at 10 ps, 0.7, 24.8 ps)      3.24          34.17       3.83
data rise in_phase     q_dffh   tt      waveform  12    212     139     0      0            2.91 (5.8 ps at 10 ps, 0.7, 24.8 ps)       0.55          5.37        1.91
=====================  =======  ======  ========  ====  ======  ======  =====  ===========  =========================================  ============  ==========  ===========

Glitch peak
~~~~~~~~~~~

========================  ======  ========  ====  ======  ====================================  ==============  ===========================  =============
arc                       corner  basis     runs  points  near worst mV (at slew, ratio, skew)  near median mV  far worst mV                 far median mV
========================  ======  ========  ====  ======  ====================================  ==============  ===========================  =============
clk_icg glitch/held_low   tt      waveform  12    80      4.4 (80 ps, 0.5, 0.0 ps)              1.4             5.0 (80 ps, 0.85, 20.0 ps)   1.3
clk_icg glitch/held_low   tt      scalar    12    80      31.8 (80 ps, 0.85, 0.0 ps)            4.3             58.5 (80 ps, 0.85, 0.0 ps)   6.9
clk_icg glitch/held_high  tt      waveform  12    80      6.5 (80 ps, 0.5, 0.0 ps)              2.1             6.0 (80 ps, 0.85, 20.0 ps)   1.7
clk_icg glitch/held_high  tt      scalar    12    80      46.3 (80 ps, 0.85, 0.0 ps)            5.9             71.9 (80 ps, 0.85, 0.0 ps)   8.2
q_dffh glitch/held_low    tt      waveform  12    80      10.9 (80 ps, 0.5, 0.0 ps)             3.8             9.0 (80 ps, 0.7, -20.0 ps)   3.0
q_dffh glitch/held_low    tt      scalar    12    80      58.7 (80 ps, 0.85, 0.0 ps)            8.0             83.3 (80 ps, 0.85, 0.0 ps)   10.4
q_dffh glitch/held_high   tt      waveform  12    80      10.8 (80 ps, 0.5, 0.0 ps)             4.5             7.5 (80 ps, 0.7, 20.0 ps)    3.1
q_dffh glitch/held_high   tt      scalar    12    80      78.6 (80 ps, 0.85, 0.0 ps)            9.8             99.7 (80 ps, 0.85, 0.0 ps)   11.2
clk_icg glitch/held_low   ss      waveform  12    80      4.4 (80 ps, 0.5, 0.0 ps)              1.8             4.4 (80 ps, 0.85, -40.0 ps)  1.6
clk_icg glitch/held_low   ss      scalar    12    80      20.9 (80 ps, 0.85, 0.0 ps)            3.3             34.6 (80 ps, 0.85, 0.0 ps)   4.7
clk_icg glitch/held_high  ss      waveform  12    80      6.7 (80 ps, 0.5, 0.0 ps)              2.8             5.6 (80 ps, 0.85, 40.0 ps)   2.3
clk_icg glitch/held_high  ss      scalar    12    80      33.1 (80 ps, 0.85, 0.0 ps)            4.6             45.8 (80 ps, 0.85, 0.0 ps)   6.0
q_dffh glitch/held_low    ss      waveform  12    80      9.9 (80 ps, 0.5, 0.0 ps)              4.7             8.5 (80 ps, 0.7, -20.0 ps)   4.0
q_dffh glitch/held_low    ss      scalar    12    80      32.2 (80 ps, 0.7, 0.0 ps)             5.4             41.7 (80 ps, 0.85, 0.0 ps)   6.2
q_dffh glitch/held_high   ss      waveform  12    80      8.8 (80 ps, 0.5, 0.0 ps)              4.4             7.7 (80 ps, 0.7, 40.0 ps)    3.7
q_dffh glitch/held_high   ss      scalar    12    80      42.2 (80 ps, 0.85, 0.0 ps)            6.0             50.4 (80 ps, 0.85, 0.0 ps)   6.7
========================  ======  ========  ====  ======  ====================================  ==============  ===========================  =============

Edges
~~~~~

=====================  =======  ======  ===========  ===========  ==============  ===================  =================
arc class              net      corner  slew, ratio  states       direct edge ps  waveform ps (error)  scalar ps (error)
=====================  =======  ======  ===========  ===========  ==============  ===================  =================
clock fall anti_phase  clk_icg  ss      20 ps, 0.7   1 to double  25.1 +- 1.0     26.2 (1.1)           none
clock fall anti_phase  clk_icg  ss      20 ps, 0.7   double to 1  27.1 +- 1.0     27.7 (0.6)           none
clock fall anti_phase  clk_icg  ss      80 ps, 0.85  1 to double  23.4 +- 1.0     25.8 (2.3)           none
clock fall anti_phase  clk_icg  ss      80 ps, 0.85  double to 1  29.7 +- 1.0     33.3 (3.6)           none
clock fall anti_phase  clk_icg  tt      20 ps, 0.7   1 to double  17.7 +- 1.0     18.1 (0.4)           none
clock fall anti_phase  clk_icg  tt      20 ps, 0.7   double to 1  19.7 +- 1.0     21.6 (1.9)           none
clock fall anti_phase  clk_icg  tt      80 ps, 0.85  1 to double  17.3 +- 1.0     19.4 (2.1)           none
clock fall anti_phase  clk_icg  tt      80 ps, 0.85  double to 1  24.0 +- 1.0     27.9 (3.9)           none
clock rise anti_phase  clk_icg  ss      20 ps, 0.7   1 to double  29.4 +- 1.0     29.4 (0.0)           none
clock rise anti_phase  clk_icg  ss      20 ps, 0.7   double to 1  47.0 +- 1.0     49.9 (2.9)           none
clock rise anti_phase  clk_icg  ss      40 ps, 0.5   1 to double  28.8 +- 1.0     27.5 (1.3)           none
clock rise anti_phase  clk_icg  ss      40 ps, 0.5   double to 1  30.8 +- 1.0     31.0 (0.2)           none
clock rise anti_phase  clk_icg  ss      80 ps, 0.85  1 to double  26.6 +- 1.0     28.9 (2.2)           none
clock rise anti_phase  clk_icg  ss      80 ps, 0.85  double to 1  64.6 +- 1.0     62.4 (2.3)           none
clock rise anti_phase  clk_icg  tt      20 ps, 0.7   1 to double  20.7 +- 1.0     19.7 (1.0)           none
clock rise anti_phase  clk_icg  tt      20 ps, 0.7   double to 1  31.8 +- 1.0     33.7 (2.0)           none
clock rise anti_phase  clk_icg  tt      40 ps, 0.5   1 to double  none            17.9 (miss)
clock rise anti_phase  clk_icg  tt      40 ps, 0.5   double to 1  none            19.4 (miss)
clock rise anti_phase  clk_icg  tt      80 ps, 0.85  1 to double  16.1 +- 1.0     17.2 (1.1)           none
clock rise anti_phase  clk_icg  tt      80 ps, 0.85  double to 1  39.2 +- 1.0     37.7 (1.4)           none
data fall anti_phase   q_dffh   ss      20 ps, 0.7   1 to 2       115.9 +- 1.0    116.4 (0.5)          none
data fall anti_phase   q_dffh   ss      20 ps, 0.7   2 to 1       147.0 +- 1.0    138.4 (8.7)          none
data fall anti_phase   q_dffh   ss      40 ps, 0.5   1 to 2       117.3 +- 0.7    116.9 (0.4)          none
data fall anti_phase   q_dffh   ss      40 ps, 0.5   2 to 1       127.1 +- 1.0    122.9 (4.1)          none
data fall anti_phase   q_dffh   ss      80 ps, 0.85  1 to 2       116.9 +- 1.0    119.1 (2.3)          none
data fall anti_phase   q_dffh   ss      80 ps, 0.85  2 to 1       none            160.6 (miss)
data fall anti_phase   q_dffh   tt      20 ps, 0.7   1 to 2       74.2 +- 1.0     74.8 (0.6)           none
data fall anti_phase   q_dffh   tt      20 ps, 0.7   2 to 1       97.1 +- 1.0     92.3 (4.8)           none
data fall anti_phase   q_dffh   tt      40 ps, 0.5   1 to 2       74.2 +- 1.0     74.7 (0.4)           none
data fall anti_phase   q_dffh   tt      40 ps, 0.5   2 to 1       81.6 +- 1.0     79.2 (2.4)           none
data fall anti_phase   q_dffh   tt      80 ps, 0.85  1 to 2       75.3 +- 1.0     77.0 (1.7)           none
data fall anti_phase   q_dffh   tt      80 ps, 0.85  2 to 1       none            111.5 (miss)
data rise anti_phase   q_dffh   ss      10 ps, 0.3   1 to 2       113.7 +- 1.0    112.9 (0.9)          none
data rise anti_phase   q_dffh   ss      10 ps, 0.3   2 to 1       117.7 +- 1.0    118.4 (0.6)          none
data rise anti_phase   q_dffh   ss      20 ps, 0.7   1 to 2       112.5 +- 1.0    114.1 (1.5)          none
data rise anti_phase   q_dffh   ss      20 ps, 0.7   2 to 1       194.3 +- 1.0    183.1 (11.3)         none
data rise anti_phase   q_dffh   ss      40 ps, 0.5   1 to 2       114.4 +- 1.0    114.7 (0.2)          none
data rise anti_phase   q_dffh   ss      40 ps, 0.5   2 to 1       144.2 +- 1.0    139.7 (4.5)          none
data rise anti_phase   q_dffh   ss      80 ps, 0.85  1 to 2       113.6 +- 1.0    116.6 (3.1)          none
data rise anti_phase   q_dffh   tt      10 ps, 0.3   1 to 2       74.4 +- 1.0     73.8 (0.6)           none
data rise anti_phase   q_dffh   tt      10 ps, 0.3   2 to 1       76.4 +- 1.0     76.3 (0.1)           none
data rise anti_phase   q_dffh   tt      20 ps, 0.7   1 to 2       72.7 +- 1.0     74.6 (1.9)           none
data rise anti_phase   q_dffh   tt      20 ps, 0.7   2 to 1       120.4 +- 1.0    115.1 (5.3)          none
data rise anti_phase   q_dffh   tt      40 ps, 0.5   1 to 2       74.1 +- 1.0     74.6 (0.5)           none
data rise anti_phase   q_dffh   tt      40 ps, 0.5   2 to 1       90.6 +- 1.0     88.6 (2.0)           none
data rise anti_phase   q_dffh   tt      80 ps, 0.85  1 to 2       74.0 +- 1.0     75.3 (1.3)           none
=====================  =======  ======  ===========  ===========  ==============  ===================  =================

Switch factors
~~~~~~~~~~~~~~

=====================  =======  ======  ===========  ===========================  ============================  ============================
arc class              net      corner  slew, ratio  direct k, dCc/Cc at skew ps  waveform (delay ratio)        scalar (delay ratio)
=====================  =======  ======  ===========  ===========================  ============================  ============================
clock fall anti_phase  clk_icg  ss      10 ps, 0.3   2.52, 1.56 at -7.9           2.30, 1.62 at -7.7 (0.79)     2.44, 1.73 at -2.9 (0.41)
clock fall anti_phase  clk_icg  ss      20 ps, 0.7   2.51, 1.59 at 5.8            2.49, 1.63 at 17.9 (0.15)     2.61, 1.73 at 0.1 (0.67)
clock fall anti_phase  clk_icg  ss      40 ps, 0.5   2.51, 1.58 at -5.0           2.39, 1.59 at 0.1 (1.13)      2.55, 1.72 at 5.2 (0.32)
clock fall anti_phase  clk_icg  ss      80 ps, 0.85  2.54, 1.63 at 21.5           2.62, 1.73 at 25.4 (0.85)     2.60, 1.69 at 16.0 (0.63)
clock fall anti_phase  clk_icg  tt      10 ps, 0.3   2.43, 1.48 at -4.3           1.94, 1.41 at -7.7 (0.96)     2.39, 1.73 at -3.5 (0.18)
clock fall anti_phase  clk_icg  tt      20 ps, 0.7   2.47, 1.57 at 13.0           2.56, 1.76 at 18.1 (0.52)     2.58, 1.72 at -0.7 (0.30)
clock fall anti_phase  clk_icg  tt      40 ps, 0.5   2.42, 1.50 at 0.0            2.23, 1.51 at 7.2 (1.24)      2.51, 1.70 at 3.7 (0.39)
clock fall anti_phase  clk_icg  tt      80 ps, 0.85  2.58, 1.68 at 18.0           2.69, 1.85 at 18.8 (1.01)     2.57, 1.67 at 13.7 (0.09)
clock fall in_phase    clk_icg  ss      10 ps, 0.3   -0.52, -1.47 at -18.6        -0.66, -1.24 at -23.8 (0.64)  -0.50, -1.12 at -37.9 (0.19)
clock fall in_phase    clk_icg  ss      20 ps, 0.7   -0.43, -1.32 at -25.6        -0.45, -1.27 at -28.7 (0.32)  -0.28, -1.12 at -35.4 (0.94)
clock fall in_phase    clk_icg  ss      40 ps, 0.5   -0.49, -1.41 at -22.9        -0.55, -1.30 at -28.0 (0.89)  -0.34, -1.12 at -30.3 (0.13)
clock fall in_phase    clk_icg  ss      80 ps, 0.85  -0.59, -1.47 at -34.9        -0.46, -1.31 at -34.0 (1.71)  -0.23, -1.11 at -20.0 (3.57)
clock fall in_phase    clk_icg  tt      10 ps, 0.3   -0.42, -1.37 at -11.1        -0.67, -1.14 at -16.5 (0.43)  -0.30, -0.90 at -29.3 (0.15)
clock fall in_phase    clk_icg  tt      20 ps, 0.7   -0.37, -1.25 at -16.1        -0.43, -1.20 at -20.0 (0.45)  -0.07, -0.91 at -27.1 (1.24)
clock fall in_phase    clk_icg  tt      40 ps, 0.5   -0.42, -1.34 at -15.1        -0.51, -1.19 at -19.5 (0.88)  -0.13, -0.90 at -22.6 (0.27)
clock fall in_phase    clk_icg  tt      80 ps, 0.85  -0.51, -1.39 at -24.1        -0.47, -1.28 at -25.4 (0.91)  -0.01, -0.89 at -13.6 (3.55)
clock rise anti_phase  clk_icg  ss      10 ps, 0.3   2.69, 1.73 at 7.3            2.65, 2.01 at -0.5 (0.00)     2.52, 1.82 at 2.1 (0.83)
clock rise anti_phase  clk_icg  ss      20 ps, 0.7   2.91, 2.00 at 29.3           3.02, 2.18 at 29.4 (1.11)     2.69, 1.82 at 4.5 (2.46)
clock rise anti_phase  clk_icg  ss      40 ps, 0.5   2.79, 1.85 at 21.5           2.87, 2.09 at 22.4 (0.18)     2.64, 1.82 at 9.3 (1.74)
clock rise anti_phase  clk_icg  ss      80 ps, 0.85  2.87, 1.97 at 26.6           2.94, 2.07 at 28.7 (0.91)     2.71, 1.81 at 19.4 (1.62)
clock rise anti_phase  clk_icg  tt      10 ps, 0.3   2.58, 1.62 at 5.0            2.30, 1.78 at 2.0 (0.42)      2.47, 1.79 at 0.3 (0.39)
clock rise anti_phase  clk_icg  tt      20 ps, 0.7   2.83, 1.92 at 19.8           2.93, 2.13 at 19.6 (0.67)     2.65, 1.79 at 2.1 (1.65)
clock rise anti_phase  clk_icg  tt      40 ps, 0.5   2.68, 1.74 at 12.5           2.70, 1.99 at 14.8 (0.27)     2.59, 1.78 at 6.3 (1.23)
clock rise anti_phase  clk_icg  tt      80 ps, 0.85  2.82, 1.92 at 16.0           2.90, 2.06 at 17.3 (0.99)     2.66, 1.77 at 14.2 (1.26)
clock rise in_phase    clk_icg  ss      10 ps, 0.3   -0.49, -1.46 at -13.9        -0.63, -1.34 at -17.8 (0.55)  -0.11, -0.88 at -43.1 (1.45)
clock rise in_phase    clk_icg  ss      20 ps, 0.7   -0.34, -1.27 at -20.7        -0.34, -1.22 at -24.4 (0.16)  0.02, -0.88 at -40.7 (3.28)
clock rise in_phase    clk_icg  ss      40 ps, 0.5   -0.44, -1.39 at -19.4        -0.48, -1.30 at -23.1 (0.87)  -0.01, -0.88 at -35.9 (2.20)
clock rise in_phase    clk_icg  ss      80 ps, 0.85  -0.38, -1.30 at -30.3        -0.28, -1.18 at -30.4 (1.63)  0.05, -0.87 at -26.4 (5.31)
clock rise in_phase    clk_icg  tt      10 ps, 0.3   -0.42, -1.39 at -8.7         -0.64, -1.20 at -13.2 (0.33)  -0.03, -0.75 at -31.6 (0.98)
clock rise in_phase    clk_icg  tt      20 ps, 0.7   -0.32, -1.23 at -13.7        -0.33, -1.15 at -17.3 (0.21)  0.13, -0.75 at -29.8 (2.47)
clock rise in_phase    clk_icg  tt      40 ps, 0.5   -0.40, -1.34 at -13.6        -0.45, -1.19 at -17.1 (0.78)  0.09, -0.75 at -26.1 (1.35)
clock rise in_phase    clk_icg  tt      80 ps, 0.85  -0.36, -1.27 at -21.8        -0.31, -1.16 at -23.0 (1.08)  0.17, -0.74 at -18.7 (4.44)
data fall anti_phase   q_dffh   ss      10 ps, 0.3   2.75, 1.74 at 87.2           3.34, 2.16 at 44.9 (3.08)     2.77, 1.58 at 83.6 (1.36)
data fall anti_phase   q_dffh   ss      20 ps, 0.7   2.88, 1.84 at 142.9          2.66, 1.58 at 129.9 (2.47)    2.66, 1.58 at 86.6 (2.50)
data fall anti_phase   q_dffh   ss      40 ps, 0.5   2.75, 1.74 at 110.6          2.86, 1.75 at 46.5 (0.45)     2.69, 1.58 at 92.6 (1.68)
data fall anti_phase   q_dffh   ss      80 ps, 0.85  3.25, 2.18 at 179.4          2.81, 1.74 at 158.2 (4.00)    2.64, 1.58 at 104.7 (5.52)
data fall anti_phase   q_dffh   tt      10 ps, 0.3   2.69, 1.69 at 55.8           3.17, 2.12 at 27.9 (1.80)     2.69, 1.59 at 50.9 (0.90)
data fall anti_phase   q_dffh   tt      20 ps, 0.7   2.91, 1.90 at 94.7           2.73, 1.71 at 88.0 (1.99)     2.63, 1.59 at 53.4 (3.28)
data fall anti_phase   q_dffh   tt      40 ps, 0.5   2.71, 1.71 at 71.6           2.79, 1.76 at 30.1 (0.04)     2.65, 1.59 at 58.5 (1.51)
data fall anti_phase   q_dffh   tt      80 ps, 0.85  3.37, 2.34 at 119.4          3.02, 2.01 at 110.4 (2.83)    2.62, 1.59 at 68.6 (6.42)
data fall in_phase     q_dffh   ss      10 ps, 0.3   -0.93, -1.93 at 36.1         -0.72, -1.84 at 34.8 (1.96)   -0.71, -1.85 at 21.0 (1.97)
data fall in_phase     q_dffh   ss      20 ps, 0.7   -0.91, -1.93 at 25.2         -0.84, -1.89 at 22.4 (0.85)   -0.79, -1.84 at 24.0 (0.31)
data fall in_phase     q_dffh   ss      40 ps, 0.5   -1.15, -2.15 at 24.8         -1.08, -2.15 at 26.1 (2.47)   -0.76, -1.84 at 30.1 (0.57)
data fall in_phase     q_dffh   ss      80 ps, 0.85  -0.56, -1.61 at 26.6         -0.60, -1.64 at 23.0 (0.34)   -0.80, -1.85 at 42.2 (2.93)
data fall in_phase     q_dffh   tt      10 ps, 0.3   -0.84, -1.83 at 21.0         -1.12, -2.14 at 23.7 (3.27)   -0.80, -1.86 at 8.4 (1.88)
data fall in_phase     q_dffh   tt      20 ps, 0.7   -0.94, -1.94 at 12.1         -0.85, -1.86 at 10.5 (0.36)   -0.83, -1.86 at 10.9 (0.40)
data fall in_phase     q_dffh   tt      40 ps, 0.5   -1.02, -2.01 at 11.4         -1.16, -2.17 at 16.6 (3.75)   -0.82, -1.86 at 16.0 (1.13)
data fall in_phase     q_dffh   tt      80 ps, 0.85  -0.65, -1.67 at 11.1         -0.62, -1.63 at 8.9 (0.47)    -0.85, -1.87 at 26.1 (2.40)
data rise anti_phase   q_dffh   ss      10 ps, 0.3   2.96, 1.98 at 106.0          3.16, 2.18 at 45.1 (1.05)     2.73, 1.74 at 83.7 (2.74)
data rise anti_phase   q_dffh   ss      20 ps, 0.7   3.83, 2.84 at 193.8          3.49, 2.50 at 182.2 (2.27)    2.73, 1.74 at 86.7 (7.75)
data rise anti_phase   q_dffh   ss      40 ps, 0.5   3.17, 2.19 at 139.2          3.03, 2.04 at 130.8 (1.54)    2.73, 1.74 at 92.7 (4.42)
data rise anti_phase   q_dffh   ss      80 ps, 0.85  3.78, 2.79 at 199.8          3.70, 2.71 at 199.5 (0.57)    2.73, 1.74 at 104.7 (7.53)
data rise anti_phase   q_dffh   tt      10 ps, 0.3   2.87, 1.88 at 67.6           3.07, 2.15 at 30.1 (0.88)     2.68, 1.72 at 53.2 (1.52)
data rise anti_phase   q_dffh   tt      20 ps, 0.7   3.64, 2.66 at 119.8          3.37, 2.41 at 113.8 (1.89)    2.70, 1.72 at 55.7 (7.20)
data rise anti_phase   q_dffh   tt      40 ps, 0.5   3.06, 2.08 at 86.7           2.96, 2.01 at 81.8 (1.34)     2.70, 1.72 at 60.7 (4.02)
data rise anti_phase   q_dffh   tt      80 ps, 0.85  3.79, 2.81 at 128.9          3.71, 2.74 at 128.8 (0.47)    2.71, 1.72 at 70.6 (7.77)
data rise in_phase     q_dffh   ss      10 ps, 0.3   -0.84, -1.83 at 32.8         -0.64, -1.66 at 29.1 (0.36)   -0.72, -1.75 at 14.9 (1.08)
data rise in_phase     q_dffh   ss      20 ps, 0.7   -0.79, -1.79 at 18.9         -0.58, -1.59 at 19.6 (1.65)   -0.73, -1.74 at 17.9 (0.16)
data rise in_phase     q_dffh   ss      40 ps, 0.5   -0.89, -1.88 at 21.6         -0.71, -1.72 at 24.7 (0.11)   -0.73, -1.74 at 23.9 (0.13)
data rise in_phase     q_dffh   ss      80 ps, 0.85  -0.58, -1.59 at 19.1         -0.43, -1.44 at 18.8 (1.96)   -0.74, -1.75 at 35.9 (1.96)
data rise in_phase     q_dffh   tt      10 ps, 0.3   -0.78, -1.76 at 21.7         -0.65, -1.60 at 15.8 (0.45)   -0.73, -1.72 at 6.3 (1.11)
data rise in_phase     q_dffh   tt      20 ps, 0.7   -0.80, -1.79 at 9.9          -0.60, -1.58 at 11.3 (1.49)   -0.73, -1.72 at 8.7 (0.13)
data rise in_phase     q_dffh   tt      40 ps, 0.5   -0.82, -1.80 at 15.2         -0.71, -1.68 at 14.4 (0.71)   -0.73, -1.72 at 13.7 (1.12)
data rise in_phase     q_dffh   tt      80 ps, 0.85  -0.65, -1.65 at 9.6          -0.47, -1.45 at 9.9 (2.40)    -0.73, -1.73 at 23.6 (1.04)
=====================  =======  ======  ===========  ===========================  ============================  ============================

Arcs that neither basis brings within the bound
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=======================  ======  ============================================  ===================================
arc                      corner  waveform: misses, worst delay and slew ratio  scalar: misses, worst ratios
=======================  ======  ============================================  ===================================
clk_icg fall/anti_phase  ss      51 of 214, delay 1.69, slew 2.03              196 of 214, delay 17.07, slew 15.04
clk_icg fall/anti_phase  tt      38 of 206, delay 1.55, slew 3.03              176 of 206, delay 11.80, slew 13.55
clk_icg fall/in_phase    ss      121 of 208, delay 2.05, slew 3.22             192 of 208, delay 6.68, slew 24.28
clk_icg fall/in_phase    tt      60 of 200, delay 1.88, slew 2.93              179 of 200, delay 3.88, slew 19.03
clk_icg rise/anti_phase  ss      115 of 226, delay 2.00, slew 16.37            208 of 226, delay 22.48, slew 18.28
clk_icg rise/anti_phase  tt      56 of 214, delay 1.49, slew 10.04             187 of 214, delay 14.76, slew 13.10
clk_icg rise/in_phase    ss      130 of 213, delay 2.22, slew 9.48             195 of 213, delay 7.53, slew 32.59
clk_icg rise/in_phase    tt      84 of 204, delay 1.73, slew 3.14              189 of 204, delay 4.38, slew 22.45
q_dffh fall/anti_phase   ss      214 of 238, delay 20.13, slew 33.28           220 of 238, delay 28.08, slew 23.60
q_dffh fall/anti_phase   tt      188 of 220, delay 20.06, slew 23.51           195 of 220, delay 18.75, slew 22.49
q_dffh fall/in_phase     ss      139 of 220, delay 1.67, slew 5.51             207 of 220, delay 11.26, slew 40.87
q_dffh fall/in_phase     tt      96 of 208, delay 2.74, slew 9.38              198 of 208, delay 10.03, slew 28.19
q_dffh rise/anti_phase   ss      187 of 244, delay 20.07, slew 41.06           236 of 244, delay 34.92, slew 21.96
q_dffh rise/anti_phase   tt      159 of 223, delay 20.00, slew 26.23           202 of 223, delay 22.08, slew 21.28
q_dffh rise/in_phase     ss      141 of 227, delay 2.08, slew 7.46             217 of 227, delay 11.02, slew 53.04
q_dffh rise/in_phase     tt      139 of 212, delay 2.91, slew 5.37             202 of 212, delay 7.14, slew 34.17
=======================  ======  ============================================  ===================================

Glitch arcs that neither basis brings within 10 mV
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=======================  ======  ==============  ============
arc                      corner  waveform worst  scalar worst
=======================  ======  ==============  ============
q_dffh glitch/held_high  tt      10.8 mV         99.7 mV
q_dffh glitch/held_low   tt      10.9 mV         83.3 mV
=======================  ======  ==============  ============

.. end generated scores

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
deaf0e5 fits both bases of the net from their training runs in the cache, times 1000 evaluations of
the rise anti-phase arc at 20 ps, 0.7 and the middle of the window, and one ngspice run of the same
point with no cache on one worker.

=======  ========  =================  ===============  ==========================  ==============================
net      basis     evaluation         ngspice run      ngspice over evaluation     runs per arc against the sweep
=======  ========  =================  ===============  ==========================  ==============================
clk_icg  waveform  216 us             2.86 s           13,295                      12 against 144 (12 times fewer)
clk_icg  scalar    78 us              2.86 s           36,545                      12 against 144
q_dffh   waveform  185 us             1.34 s           7,248                       12 against 144
q_dffh   scalar    83 us              1.34 s           16,182                      12 against 144
=======  ========  =================  ===============  ==========================  ==============================

At those 12 runs per arc the waveform basis reaches a median delay change error of 0.30 (clk_icg) and
0.56 (q_dffh) of the bound at tt, with worsts of 1.88 and 20.06; the scalar basis 1.74 and 2.38, with
worsts of 14.76 and 22.08. Loading (the fit of both bases of a net from cached runs) took 0.7 to 0.8 s.
An evaluation samples the whole receiver waveform at 0.25 ps, so it costs hundreds of microseconds,
not the few microseconds of the plan. An earlier run at f871823, whose ngspice point stopped later,
gave 325 and 331 us for the waveform basis and 2.8 to 4.5 s for ngspice, so the times vary by about
half from run to run on this machine.

Weaknesses
----------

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
- The study covers clk_icg and q_dffh at tt and ss. ff, the other six nets and rst_asr's reset arcs
  were not swept.
- A matched edge is listed with its distance but never judged, so a pair 40 ps apart is not a miss in
  itself. An unmatched direct edge costs only the state mismatches of the sweep points between it
  and the model's state change, and none when no point lies there.
- The grounded line of a waveform arc follows the model's quiet delay at the arc's training slews
  (10, 20, 40 and 80 ps) and is linear in slew between them, so at slews between the training ones
  it was not compared with a grounded run.
