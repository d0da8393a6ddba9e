# Kaptra

Kaptra builds crosstalk models of the clock and data nets that drive flip-flops in the open ASAP7 kit (R flavour). For each net a victim line is placed between two aggressor lines, driven by a real kit cell and loaded with real flip-flop pins, and ngspice 45 runs quiet, in-phase, anti-phase, grounded and glitch cases on it. From those runs we take the delay change, the slew change, the sensitivity to coupling, the switch factor with its `dCc/Cc`, and the signed glitch peaks at both ends of the line. Every figure comes from our own ngspice runs.

The tool is one C++17 command, `kaptra`, with TOML configuration under `config/`, SPICE deck templates under `decks/` and a pool of two ngspice workers whose results are cached under a SHA-256 of each expanded deck.

## Set-up and use

On a fresh Debian machine with the kit (`$PDK_ROOT/asap7`), the flow platforms (`$FLOW_HOME/platforms/asap7`), ngspice and `signoff` on the PATH, two commands do everything:

    make bench     # installs the packages, builds, and runs the benches of every net at tt, ss and ff
    make test      # installs the packages, builds, runs ctest, kaptra kit-tables and signoff run signoff/kaptra.toml

`make test` is what CI runs. Its `kaptra kit-tables` step fails when the median error of a corner's driver arcs against the kit's NLDM tables is over 25%. `make build` only installs the packages and builds `build/cmake/kaptra`.

These are the times of the last runs:

| command | time | run |
|---|---|---|
| `make bench` | 47 min | the last full run, on the default two workers, eight nets at three corners |
| `make test` | 653 s | ctest, the kit-table comparison and signoff in the last CI run (commit 346bc3f, a fresh clone with an empty HOME on a shared 8-core machine) |
| `.ci/run` | about 16.5 min | the whole of the same CI run |

`make bench` writes everything under `build/`: the prepared cells in `build/kit/`, one run folder per worker in `build/runs/wN/`, the cache in `build/cache/`, and each corner's report and CSV in `build/results/CORNER/`. The committed reports in `doc/results/` are rewritten only on purpose, by `make reports` (`kaptra bench --report doc/results`), and each says which commit made it, on how many workers, how many ngspice runs it simulated and how many results it took from cache entries made by earlier runs. Their times depend on the worker count and on the cache, so they are not those of `make bench`. `make segments` rewrites the record of the segment counts, `doc/results/segments.md`.

The surrogate study runs outside CI. `make sweep` simulates the full direct grid of the nets and corners in `config/bench.toml` (`[sweep]`, about 1,200 runs per net and corner) into `build/sweep/`, `make study` characterises the driver basis's core (current-source driver tables and receiver first stages, solved on the lines), fits the two regressions within their budget of `config/surrogate.toml`, scores all three and rewrites `doc/surrogate/` and the score tables of `doc/surrogate.rst`. The six other nets are swept at two pairs each at tt (`kaptra sweep --net NAME --corner tt`, `[sweep.reduced]`) and scored with them, and `make benchmark` prints the time of one model evaluation against one ngspice run. The sweep is never committed.

The pool has two workers, as set in `config/bench.toml`. `--workers N` changes that for one command, and the report states the count it ran with. `--root DIR` takes `config/` and `decks/` from DIR and puts `build/` below it. It can stand before or after the command name (`kaptra --root ../other bench` or `kaptra bench --root ../other`), while every other option goes after the command. `kaptra bench` and `kaptra kit-tables` take `--net NAME`, repeated for more nets, to run some of the configured nets without a root of their own:

    kaptra bench --net clk_icg --corner tt
    kaptra kit-tables --net q_dffh --net rst_asr

Note that such a run rewrites `build/results/CORNER/` with the chosen nets only. `--report` is refused with `--net`, because the committed reports cover every net.

While a step runs, one line on the terminal shows the runs done, cached and failed out of the step's total, the time left and the case being run. Every step of `bench`, `kit-tables`, `sweep` and `study` ends with a line that gives its run counts and names the files it wrote, for example

    bench tt: 92 ngspice runs, 2 from cache entries of earlier runs, 0 repeats within this run, 132 s; wrote build/results/tt/report.md, build/results/tt/arcs.csv

A result is simulated now, taken from a cache entry that an earlier run (or another `kaptra` on the same cache) made, or repeated from a deck that this run has already simulated or read. Decks repeated within one batch are simulated once. The reports give the first two counts.

A run fails when ngspice exits with an error, its log reports one, or its waveform is missing, garbled or short. A waveform is short when it ends more than one `.tran` step before the deck's stop time, whatever the log says, and the error names the job and its deck. Because the cache holds raw ngspice output, a short entry that is already in a cache is an error when it is read back, and the message names the entry to delete.

On SIGINT or SIGTERM `kaptra` stops its ngspice children before it exits, and the cache keeps only whole entries. An entry is written under a temporary name that carries the writer's process id (`KEY.txt.tmp.PID.N`) and then renamed into place. When a runner starts, it removes the temporary files whose process no longer runs and prints how many (`ngspice cache: removed 3 temporary files left by ended kaptra processes in build/cache`). The files of running processes are kept, which lets several `kaptra` commands share one cache.

## Sign-off

The project needs the `signoff` command. It is the project's sign-off, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, which lists every unmet figure and every part, net, cell and fault of the specification that is not built yet. The locked limits in `signoff/*.limits.toml` are copies of the specification's files and must not be edited.

`signoff/kaptra.toml` runs `kaptra check` as its `benches` bench at each corner. That command takes the fixed sample of `config/bench.toml`, one net of each class (`clk_icg`, `q_dffh` and `rst_asr`), and sweeps the aggressor skew of every delay edge at one slew and ratio, and the skew between the aggressors of each glitch arc, under signoff's own header and cell netlist, with no cache. It prints `sense_violations` and `skew_err_ps`.

## Commands

| command | does |
|---|---|
| `kaptra kit` | prepares the cells under `build/kit/`, prints the Liberty header facts and the wire values with their source |
| `kaptra bench [--net NAME] [--corner C] [--workers N] [--report DIR]` | runs the benches and writes the short report of each corner under `build/results/`, and into DIR when asked |
| `kaptra kit-tables [--net NAME] [--corner C] [--workers N]` | simulates each net's driver with one lumped load and compares delay and transition with the kit's NLDM table of the arc, with the lines in `build/results/CORNER/kit-tables.txt`; exits 1 when a corner's median error is over 25% |
| `kaptra check [--workers N]` | signoff's bench, reading `$SIGNOFF_CORNER`, `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and `$SIGNOFF_DIR` |
| `kaptra segments --net NAME [--corner C]` | segment count of a net by the 0.5% convergence rule |
| `kaptra sweep [--net NAME] [--corner C] [--workers N]` | the surrogate study's direct sweep, written to `build/sweep/CORNER/NET.csv` with a record of its run beside it |
| `kaptra study [--net NAME] [--corner C] [--workers N] [--report DIR]` | characterises the core of the driver basis and fits the scalar and the waveform basis of every arc within 12 runs, and scores the three against the sweep; tables, CSV and histograms into `build/study/` or DIR |
| `kaptra benchmark [--net NAME] [--corner C] [--count N]` | one evaluation of each basis after one load against one ngspice run of the same point, and runs per arc against the sweep's 144 |

`--net` and `--corner` of `bench`, `kit-tables`, `sweep` and `study` can be repeated. Every command takes `--root DIR`, before or after its name.

A bad argument, an unknown net or corner, or a configuration error stops the command before any simulation, with a message that names the cause. The exit status is 0 on success, 1 on every error of the input or the run, and 2 on bad command-line use.

| status | cause |
|---|---|
| 1 | a missing or bad configuration file, an unknown net or corner, a `--report` that is a file or lies below one, a missing sweep, a failed ngspice run, a garbled or short cache entry, a kit-table median over its limit |
| 2 | an unknown command or option, a missing or out-of-range value, an option of a command placed before it, a net or corner named twice, `bench --report` with `--net` |

An unknown net or corner is an error of the input, because the names are checked against the configuration under `--root`, and the message lists the configured ones. A name given twice is wrong on any root and counts as command-line use.

The method is described in `doc/method.rst`, the surrogate study and its chosen basis in `doc/surrogate.rst`, and the findings of the design reviews in `doc/design_review.rst`.
