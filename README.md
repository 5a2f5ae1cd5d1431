# faceff

faceff characterises twin standard cells of the sky130_fd_sc_hd and sky130_fd_sc_hdll
libraries in ngspice and writes Liberty that OpenSTA and Yosys read. Every table number
comes from faceff's own ngspice runs of the kit's transistor netlists. The kits' own tables
are read only to be compared with. The plan goes on to time real RC nets with a pi model and
iterative Ceff at the driver and lognormal metrics at the sinks, and to rank the places
where the two twins part ways. The driver part (case 1) is built: a written arc whose
driver-pin delay on the unseen RC nets misses ngspice by more than 5% or 2 ps is left out
of the written Liberty and listed. What is not built yet stands on `signoff/pending`.

## 1. Commands

Two commands do all of the set-up on a fresh machine. Each creates `.venv` and installs
faceff into it before it runs.

| command | does |
|---|---|
| `make report` | the main job: characterises the full set at tt in both libraries into `build/lib/full/`, has Yosys and OpenSTA read it (`tests/test_formats.py` with `FACEFF_SETS=full`), runs `signoff run` on `signoff/hd_full.toml` and `signoff/hdll_full.toml`, writes the characterisation, drive, sink and path reports into `build/report/` (`faceff characterisation`, `faceff drive` on the unseen and development nets, `faceff sinks` on the unseen nets, `faceff paths` on both), prints the pending list, and ends on one closing screen (`faceff verdict`) |
| `make check` | the test: builds the CI sample into `build/lib/sample/`, runs pytest (the case 1 driver gate, `tests/test_drive_accuracy.py`, among it), runs `signoff run` on `signoff/hd.toml` and `signoff/hdll.toml`, and prints the pending list |

`.ci/run` checks the tools below and calls `make check`. Set `JOBS=N` to choose the number
of ngspice workers (default: every core).

`make report` changes no tracked file, so each report names the clean commit its figures
come from, taken when its command starts. `make reports` then copies the Markdown reports of
the last `make report` from `build/report/` to the committed copies in `reports/`. The
closing screen gives, per library, the cells and arcs written and left out, the worst
driver-pin, path and far-end slew errors of the written arcs against their bounds, signoff's
verdicts, the pending count, where the outputs are and the wall time; it exits 1 when a
signoff verdict is FAIL or ERROR.

`make report` was timed on clean clones with an empty cache and an empty HOME on 2026-12-20,
as below. The wall time is the closing screen's, from the first build step to the screen,
and the set-up of `.venv` added about one minute.

| cores | command | commit | wall time |
|---|---|---|---|
| 8 | `make report JOBS=8` | 9a56b9c | 11 min 35 s |
| 2 | `taskset -c 2,3 make report JOBS=2`, with CI on two other cores | c7eb599 | 24 min 7 s |

The two cell sets hold the cells below.

| set | cells |
|---|---|
| `sample` | inv_1, nand2_1, a21oi_1, clkbuf_8 |
| `full` | the sample, o21ai_4, xor2_2, mux2i_2 and ebufn_2 |

The sample is judged by `signoff/hd.toml` and `signoff/hdll.toml`, and the full build by
`signoff/hd_full.toml` and `signoff/hdll_full.toml`. The full build is not committed; its
figures are in `reports/characterisation.md`, with the run that made them.

The package also has its own command line, `faceff kits` (kit files, headers and arcs),
`faceff build` (characterisation and Liberty), `faceff pending` (the list of unmet items),
`faceff characterisation` (the characterisation report from a build's JSON reports and
signoff's `report.json` and `models/reference.tt.csv`), `faceff verdict` (the closing screen of
`make report`),
`faceff nets` (generated sky130 RC nets as SPEF and Verilog, `tests/cases/nets/README.md`),
`faceff drive` (faceff's driver-pin delay on a net set beside ngspice's), `faceff sinks`
(the sink metrics on a net set beside linear ngspice runs), `faceff paths` (the path from
each driver input to each sink beside the transistor runs of `faceff drive`) and `faceff sdf`
(SDF of a net set's design). The options of `faceff build` are listed below.

| option | default | meaning |
|---|---|---|
| `--set NAME` | `sample` | cell set, `sample` or `full` |
| `--library NAME` | both | library to build, `hd` or `hdll`, given once for each library |
| `--corner NAME` | `tt` | kit corner, one of `tt`, `ss` and `ff` (the make targets build tt only) |
| `--cells LIST` | the set | comma-separated cells, in place of the set |
| `--out FOLDER` | `build/lib/SET` | folder of the written Liberty and JSON reports |
| `--build FOLDER` | `build` | work folder of the cache, runs, netlists and lock |
| `--pending FILE` | `signoff/pending` | the list whose `faceff:drive:` rows name the arcs left out for the driver gate |
| `-j N` | every core | ngspice workers, 1 or more |

Every argument is checked before the first ngspice run. A build is refused when `-j` is
below 1, when the corner or a library is unknown, when `--cells` or `--library` holds an
empty or repeated name, or when `--out` or `--build` names a file. Every cell of every chosen
library is read from the kit, and its netlist written, before any cell is characterised, so
a cell missing from one kit stops the build before it starts. A refused build prints one
line starting `faceff: ` and exits with 2. A failed ngspice run also exits with 2, and its
message names the run's log and quotes its first error lines.

A second build into the same build folder is refused while one runs, and the message names
the folder and the process that holds it. Ctrl-C stops the running ngspice processes, prints
`faceff: interrupted` and exits with 130, and SIGTERM does the same with `faceff: terminated`
and 143. Every output of one command (each library's Liberty, every-arc Liberty and JSON
report, both SDF files, a report and its summary) is written to a temporary file and renamed
only when all of them are written, so a failed or interrupted command leaves every old file
as it was.

`faceff build` ends with a table on stdout, so `make sample` and the build step of `make
report` end with it. The table has one row per library with its cells, the timing arcs
written, the arcs left out and the worst between-points error of the written arcs. The
error is the miss of a table at the midpoint between two grid points, against a bound of 5%
of the midpoint value or 2 ps, whichever is larger. It is given as its ratio to that bound,
in percent and in ps, with the arc and edge it belongs to. For a merged hd arc it is the
worst of its side states and of the merged table. An arc whose ratio exceeds 1 is left out
of the Liberty, and a merged hd arc is left out whole when one of its side states or its
merged table exceeds 1. Every left-out state or merged table is then listed on a line of its
own with the percent and ps of each edge that missed.

The driver gate of case 1 leaves arcs out too. Each row
`faceff:drive:CELL/CORNER/STATE/EDGE` of `signoff/pending` names one output edge of a
written hd group or hdll state (STATE as the build report names it), whose driver-pin
delay on the unseen nets misses ngspice by more than 5% or 2 ps. The build leaves that
edge's delay and transition tables out of the written Liberty, and a group left with no
edge is left out whole. The column `edges out (RC nets)` counts them, and each is listed
on a line of its own. A row naming an arc that the build does not write, or a garbled row,
stops the build before its first run or before it writes. The same build writes the
every-arc Liberty to `all/` below the output folder, with those edges kept; faceff's own
gate and `faceff drive` time it, and it is not a library for use.

`faceff drive --set SET` times every combinational arc of each net's driver on a net set of
`tests/cases/nets/` (`development`, `far_end` or `unseen`): faceff's driver-pin delay, the
written table read at the iterative Ceff of the pi model, beside ngspice's run of the
driver's transistors on the full net. `--lib` names the folder of a build (default
`build/lib/sample`), whose `all/` Liberty it times, and `--report FILE` writes the figures
per arc with the ngspice play-back of the pi model and of a lumped Ceff. The report also sets
OpenSTA's own delay calculators beside the same ngspice runs (`faceff/cases/sta.py` runs
`faceff/tcl/dcalc.tcl` once per calculator on the written Liberty and the set's Verilog and SPEF),
and gives the speed of faceff's delay calculation and of OpenSTA's on one core. The peer is
reported and not gated.

`faceff sinks --set SET` judges the lognormal sink metrics of `faceff/timing/lognormal.py` (Elmore,
D2M, LnD, LnS12, LnS23, their blend and the ramp forms, derived in `doc/derivations.rst`)
alone. Each net of the set is driven in ngspice by linear sources, the paper's steps through
0, 100 and 200 ohm and the ramp behind a resistance fitted to each arc's tables, and every
far-end sink (r = |m1| / sqrt(m2) of 1 or more) is compared. `--report FILE` writes the slew
and delay errors per source class and the metrics' speed. `tests/test_sink_accuracy.py`
gates the far-end slew at 5% on the unseen nets.

`faceff paths --set SET` times the path from each driver input's threshold crossing to each
sink's 50% point through the source fitted to the arc's tables at its delay Ceff, with the
sink metrics of `faceff/timing/lognormal.py`, and sets it beside the ngspice run of the
driver's transistors on the full net that `faceff drive` makes (the slowest side state for an
hd group). It reads the written Liberty under `--lib`. `--report FILE` writes the path delay
and far-end slew errors per arc and net class, beside a Ctotal-and-Elmore estimate. The bounds
are 10% in path delay and 5% in far-end slew, and are not gated yet (`faceff:case2:sinks`).

`faceff sdf --set SET` writes the SDF of a net set's design (`build/sdf/SET_LIBRARY.sdf` by
default) at one table slew on every driver input (`--slew`, default 0.12 ns). Each written
timing group of a driver gives an IOPATH with its driver-pin delay at Ceff on each written
edge, under the group's `sdf_cond` for an hdll state. Each sink gives an INTERCONNECT with
its delay from the driver pin's crossing, both crossings taken from the sink metrics behind
the source fitted to the group's tables, the worst over the groups. An edge left out of the
Liberty is written as an empty value. `tests/test_sdf.py` has OpenSTA read each file with no
warning and checks that OpenSTA's arrival at every sink equals the sum of the written
entries. The emitter is faceff's own (`faceff/timing/sdf.py`). The sdf-timing package (F4PGA) was
tried first: its parser reads a list of two values as a fast and a slow corner, not as rise
and fall (its own comment says it has no use for separate 0-1 and 1-0 delays), so its data
model cannot carry the two edges of an IOPATH under their names. The table slews
are 0.03, 0.2 and 0.9 ns, and 0.015, 0.12 and 1.3 ns on the unseen set (`--slews`).

## 2. Tools

The tools below must be on `PATH`. Python packages (numpy, scipy, scikit-learn,
liberty-parser, matplotlib and pytest) are installed into `.venv` from PyPI.

| tool | used for |
|---|---|
| ngspice 45 | every simulation |
| OpenSTA (`sta`) | reading the written Liberty and SPEF in tests, and the peer delay calculators of `faceff drive --report` |
| Yosys | mapping a small design to each written library |
| `signoff` | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |

The kits are read through `$PDK_ROOT` (sky130A with sky130_fd_sc_hd, and sky130_fd_sc_hdll).

## 3. Outputs

The build and the repository hold the outputs below.

| path | contents |
|---|---|
| `build/lib/SET/` | the written Liberty of each library and corner (`faceff_sky130_fd_sc_hd__tt_025C_1v80.lib` and its hdll twin), with a JSON build report of the same name beside it |
| `build/sdf/` | the SDF of each net set's design written by `faceff sdf` |
| `build/report/` | the reports of the last `make report` (Markdown, with a JSON summary beside each study report for `faceff verdict`) and its start time |
| `build/lib/SET/all/` | the every-arc Liberty of each library: the written one with the edges left out for the driver gate kept, for faceff's own tests |
| `build/cache/` | one JSON entry of measures per ngspice deck, keyed by a SHA-256 of the deck's text with every included file replaced by the digest of its content (the model files and the files they include, and the cell netlist), of the deck's name and expected points, of `.spiceinit` and of the ngspice version, so moving the clone or the kit keeps the cache |
| `build/cache/damaged/` | cache entries found damaged, moved aside before their decks are run again |
| `build/runs/` | one folder per ngspice worker (`workerN`), holding the deck (`NAME.sp`) and log (`NAME.log`) of every run that failed; those of runs that succeeded are removed once their measures are cached |
| `build/netlists/` | the cell netlists converted from the kit CDL, one folder per library |
| `build/lock` | the process id of the build that holds the folder, locked while that build runs |
| `build/signoff/` | signoff's reports |
| `liberty/` | the committed CI sample, generated by `faceff build --set sample` (the command and commit are on each file's first line) |
| `reports/` | short committed reports, each naming the run that made it; `make reports` copies them from `build/report/` |
| `doc/` | the method and the design review |

The JSON build report of a library holds the fields below.

| field | contents |
|---|---|
| `library`, `corner` | library (`hd` or `hdll`) and corner name |
| `liberty` | path of the Liberty written |
| `command`, `commit` | the faceff command line and the git commit of the clone (`-dirty` when it has changes) |
| `ngspice` | ngspice version |
| `seconds` | wall time of the library, from its first cell to its report |
| `runs` | ngspice runs, cache hits and damaged cache entries of this library alone (`runs`, `hits`, `damaged`) |
| `cells` | one entry per cell, with the fields of the next table |
| `arcs_written` | timing groups written to the Liberty |
| `worst_written` | the written arc of greatest between-points error (`cell`, `state`, `edge`, `ratio`, `pct`, `ps`), or null when no arc is written |
| `left_out` | one entry per arc left out between points (`cell`, `state`, and per missed edge its `ratio`, `pct` and `ps`) |
| `left_out_drive` | one entry per output edge left out for the driver gate (`cell`, `state`, `edge` and the `key` of its row in `signoff/pending`) |

Each entry of `cells` holds the fields below.

| field | contents |
|---|---|
| `cell` | full cell name |
| `max_capacitance` | the least output load, over every side state and edge, at which the output transition reaches the header's `default_max_transition` |
| `capacitance` | per input pin, the written `rise`, `fall` and `mean` capacitance and the rise and fall of each side state (`states`) |
| `output_capacitance` | per three-state output, the same figures with its driver off |
| `pins` | per related pin, the grid size (`slews`, `loads`), the refinement `rounds`, the simulated `points`, and per side state its `state`, `timing_type`, `sense`, `when` and worst midpoint miss per edge (`ratio`, `pct`, `ps`) |
| `points` | simulated points of the cell's tables |
| `wall_seconds`, `ngspice_seconds` | wall time of the cell and CPU time of its ngspice processes |

## 4. Using faceff's cells in a design

Each written library is named after its kit library with the prefix `faceff_` (for example
`faceff_sky130_fd_sc_hd__tt_025C_1v80`), so OpenSTA reads it beside the kit's library
without Warning 1140. The cells keep the kit's names, so a netlist needs no change.

OpenSTA links an instance to the first library read that holds its cell, and times it
with the cell of the last library read that holds it. To time a design with faceff's
cells and the kit's other cells, read the kit's library first and faceff's last:

```tcl
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_liberty build/lib/full/faceff_sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog top.v
link_design top
```

The delays, slews and pin capacitances of faceff's cells then come from faceff's tables,
and every other cell is timed from the kit's. Note that reports still name the kit's
library beside such an instance, because that is the library it is linked to. Read in the
other order, the kit's tables time every whole cell. Both orders are run on the committed
and the fresh sample by `tests/test_formats.py::test_library_read_after_the_kit_times_its_cells`.

These tables are not a library of the laid-out cells, as the kit's are. They are
characterised on the kit's schematic netlist, which carries no junction areas and no layout
wiring, so they leave out that capacitance of the laid-out cells and are faster than the
kit's tables. Over every entry at tt, faceff's delays and slews differ from the kit's by a
signed median of -15.27% in hd and -16.49% in hdll ("faceff characterisation at tt",
section 4, from `make report` at 9a56b9c). A design timed with them is therefore timed
optimistically. Netlists extracted from the layout are not built yet
(`faceff:netlists:extracted`).

A cell with an edge left out for the driver gate (the `faceff:drive:` rows of
`signoff/pending`: inv_1 A rise in both libraries and the three a21oi_1 falls in hd) does
not match the kit's cell arc for arc, and must not be used from faceff's library until the
whole cell is the unit left out (`faceff:formats:partial_cells`). OpenSTA 3.1 treats it as
below (run on inv_1 of both libraries by `tests/test_formats.py`).

| libraries read | OpenSTA's warning | inv_1 timed with |
|---|---|---|
| faceff's alone | none | faceff's partial cell, on its falling output alone |
| kit's, then faceff's | Warning 1111 for each arc one of them lacks | the kit's arcs and tables, with faceff's pin capacitance |
| faceff's, then kit's | Warning 1111 for each arc one of them lacks | faceff's partial cell, on its falling output alone |

## 5. Package

The package follows the method's steps. A module imports only from its own subpackage, from
a subpackage above it in the table below, or from the shared helpers at the top
(`errors`, `files`, `figures`), so no import runs back up and none forms a circle.

| subpackage | contents |
|---|---|
| `faceff/library/` | kit files and headers, netlist conversion, decks and ngspice runs with their cache, NLDM characterisation, the Liberty writer and reader, the build and the pending list |
| `faceff/nets/` | SPEF, RC trees, moments and the pi model, generated nets, the transistor reference decks, and `netset`, which turns a net set (SPEF, the Liberty that times it, the library) into nets with their drivers, written arcs, pin loads and reference runs for every study |
| `faceff/timing/` | iterative Ceff on the pi model, lognormal sink metrics, paths behind the fitted source, SDF |
| `faceff/cases/` | one module per study with its report (`drive` for case 1, `sinks` and `paths` for case 2) and the OpenSTA peer (`sta`, `peer`) |
| `faceff/decks/`, `faceff/tcl/` | SPICE deck templates and the OpenSTA script, installed with the package so that an installed faceff finds them |
