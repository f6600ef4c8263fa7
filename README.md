# guts

guts is a delay calculator for the tri-state drivers of sky130_fd_sc_hd and the cells around a bus. It simulates each cell in ngspice through libngspice, fits regression models to the measured delays and slews, and writes Liberty that OpenSTA and Yosys read. Every number it writes comes from its own ngspice runs of the kit's transistor netlists with the kit's typical device models.

This release builds six cells at the typical corner (tt_025C_1v80): the tri-state drivers sky130_fd_sc_hd__ebufn_1, ebufn_8, einvp_2 and einvn_4, with their data, three_state_enable and three_state_disable arcs, sky130_fd_sc_hd__mux2_4 ahead of the bus and sky130_fd_sc_hd__a2bb2o_1 after it. The other cells, corners, arcs and outputs of the specification are listed in `signoff/pending`, each with its reason.

## Quick start

On a fresh machine with the tools below, this command runs the main job on the embedded default (every configured cell, simulated, fitted and written to `build/liberty/guts__tt_025C_1v80.lib`):

```
cargo run --release -- run
```

and this one passes the tests:

```
cargo test --release
```

CI runs `.ci/run`, which builds guts, runs the tests, simulates the sample cells (ebufn_1 and mux2_4) afresh and writes the Liberty with the other four cells from their committed models, runs the own checks and then `signoff run signoff/guts.toml`. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on the open list `signoff/pending`.

## Tools

| tool | used for |
|---|---|
| Rust (cargo 1.95) | building guts; crates nalgebra, rayon, clap, serde, serde_json, toml, sha2 and anyhow, all served by crates.io |
| ngspice 45 with libngspice.so and sharedspice.h in /usr/local | every simulation, through the shared library API |
| the sky130A PDK at `$PDK_ROOT` (default /opt/pdk) | the shipped typical Liberty (header, cell groups, index grids), the cells' SPICE netlists, the LEF areas and `libs.tech/combined/sky130.lib.spice` |
| OpenSTA (`sta`) and Yosys | reading the written Liberty in the tests |
| `signoff` | the project's sign-off; it reads and simulates the written Liberty again |

guts reads Liberty with its own small reader in `src/liberty/` rather than with the liberty-parser or liberty-io crates. Both crates parse the whole typical library, but neither keeps line numbers for error messages, and liberty-io is licensed AGPL-3.0. Read three times each from a release build on the development machine, the own reader took about 0.1 s for the header and the six target cells of the typical library, liberty-parser 0.6 s and liberty-io 0.3 s.

## Commands

| command | what it does |
|---|---|
| `guts run` | simulates, fits and writes Liberty for every configured cell |
| `guts run --cells NAME` | characterises only NAME; the other cells' models are read from `build/models`, or from the repository's committed `models/` |
| `guts run --cells NAME --arcs ARC` | characterises only those arcs of NAME (such as `A_Z_combinational_positive_unate`); its other arcs keep their models |
| `guts check tables` | runs of its own testbenches against the written tri-state output tables (combinational, three_state_enable and three_state_disable): the cell included from the kit's SPICE file, the input edge from the written header, the index less the written Z capacitance outside the cell (a disable run holds the output at the header's output threshold of the table's edge instead), and ngspice's `meas` statements. A disable group's transitions must be scalar zero |
| `guts check kit-disable` | the written disable tables of the reference corner against the kit's at every shipped grid point; every configured driver must be written with its three_state, the median relative error over every written disable table must be within 25 %, and each driver's median is printed. A disable table left out under the write rule is named and not judged, and the gate is N/A only when the configuration has no driver. It simulates nothing and takes only `--config` and `--build` |
| `guts check disable-criterion` | the disable testbench of every configured driver at the shipped slews, 1.80 V and 25 C, and over a sweep of 20 slews a decade at each of the 30 sample conditions, with every candidate criterion in the same runs. For each edge it fails unless the configured criterion has the least median error against the shipped disable tables of ebufn_1 and ebufn_8 among the candidates whose delay stays within half the write bound of the local trend on the sweeps of those two cells, and it fails where a driver's disable table is written while the configured criterion of that edge leaves the trend on the driver's own sweeps (`doc/disable.md`) |
| `guts check unseen` | direct runs at the acceptance points against every shipped model; a prediction that the model refuses, more than one span beyond the values it was fitted to, counts as a value over the bound |
| `guts check z-capacitance` | the written Z capacitance against the AC capacitance at 1 MHz with the driver off |
| `guts check pending` | the open list against the arcs that the last run left out |
| `guts delay CELL ...` | the delays and output slews of an arc at one condition, from the models (see below) |

Every command that simulates takes `--jobs N` (worker processes, one ngspice run each, from 1 to 256, default one a core, and the threads of the fit in `guts run`), `--build DIR` (default `build`) and `--config FILE` (default: the embedded `config/default.toml`). `guts check pending` takes `--list` and `--build`. `guts help COMMAND` shows the options of each command, and those are all there are.

A command that simulates holds `guts.lock` in its build folder while it runs, and a second command on that folder stops with the holder's process id and command. A lock left by a process that no longer runs is taken over with a note.

## Configuration

guts checks the configuration when it reads it, and refuses a fault with the key that holds it. A corner's name states its process, temperature and supply (tt_025C_1v80, and ss_n40C_1v60 with n for a minus sign), and it must agree with the corner's `process`, `voltage` and `temperature`. A cell, corner, study cell or report cell listed twice is refused, as are a `[settle.CELL]` table of a cell that is neither configured nor studied and a `reference_corner` that is not one of the corners. Every count has an upper limit:

| key | limit |
|---|---|
| `sample.drawn_per_condition` | 10,000 |
| `sample.dense[N].per_condition` | 10,000 |
| `unseen.points` | 10,000 |
| `liberty.max_points` | 256 |
| `capacitance.ac_biases` | 100 |
| `disable.sweep_per_decade` | 100 |
| runs planned by one `guts run` | 1,000,000 |

The configuration read counts the drawn, dense and unseen points of one arc of each cell, which is the least that a `guts run` of every cell can plan, and refuses a count over the run limit with the largest of those keys. `guts run` counts its own plan from the kit's arcs, grids and side states before it draws a point, and refuses it when it passes the limit.

## Asking for one arc

`guts delay` answers from the model files, so it needs no simulation. It reads the models of the cell from `build/models`, or from the repository's committed `models/` where the build has none, and says which on its error output. A `--build` that names a file is refused. Cells, pins, timing types and senses are Liberty's own names. The load is the total net capacitance, as OpenSTA reports it for the net, and for a tri-state output guts subtracts the output's own written Z capacitance before it queries the models, which take the load outside the cell.

```
$ guts delay sky130_fd_sc_hd__ebufn_8 --related TE_B --type three_state_enable --supply 1.73 --temperature 61 --slew 0.3 --load 0.05
guts delay: models of sky130_fd_sc_hd__ebufn_8 from models
sky130_fd_sc_hd__ebufn_8 TE_B to Z three_state_enable negative_unate at 1.73 V, 61 C, slew 0.3 ns, load 0.05 pF (0.037683 pF outside the cell):
  rise: delay 0.218459 ns, slew 0.144300 ns (written)
  fall: delay 0.259368 ns, slew 0.059592 ns (written)
```

With `--all` it answers every arc of the cell, and a disable arc gives its 0 to Z and 1 to Z delays only. With `--json` it prints one object an edge on a line, the units in the keys (`supply_v`, `temperature_c`, `input_slew_ns`, `load_pf`, `external_load_pf`, `delay_ns`, `output_slew_ns`), and `written` or `refused`.

```
$ guts delay sky130_fd_sc_hd__ebufn_1 --all --supply 1.8 --temperature 25 --slew 0.3 --load 0.0116
...
sky130_fd_sc_hd__ebufn_1 TE_B to Z three_state_disable positive_unate at 1.8 V, 25 C, slew 0.3 ns, load 0.0116 pF (0.010050 pF outside the cell):
  0 to Z: delay 0.065473 ns (written)
  1 to Z: refused, TE_B_Z_three_state_disable_positive_unate_fall_delay misses 5 % or 2 ps on its out-of-fold, test or selection points (1.71 times), as listed in signoff/pending
$ guts delay sky130_fd_sc_hd__ebufn_1 --all --json --supply 1.8 --temperature 25 --slew 0.3 --load 0.0116
{"cell": "sky130_fd_sc_hd__ebufn_1", "related_pin": "A", "pin": "Z", "timing_type": "combinational", "timing_sense": "positive_unate", "edge": "rise", "supply_v": 1.8, "temperature_c": 25, "input_slew_ns": 0.3, "load_pf": 0.0116, "external_load_pf": 0.010050085155384464, "models": "models", "delay_ns": 0.2516989643327024, "output_slew_ns": 0.22745371480758947, "written": true}
...
```

An edge is served when each of its models stays within 5 % or 2 ps on its out-of-fold, test and selection points, which is stricter than the out-of-fold figure alone. A served edge that the Liberty write rule (3 % or 1.2 ps) left out is still answered, and the answer says so. An edge with no served model is refused with its error and the use bound that its fit recorded, as `signoff/pending` lists it. A query outside the fitted range (supply, temperature, slew, or load less the Z capacitance), an unknown cell, pin, type or sense, a load not above the Z capacitance, a model file that does not parse, or a model file whose SHA-256 differs from the one that `cell.json` recorded when the models were stored is refused with a message that names the range or the file, and the command exits with 1. The Liberty build and `guts check unseen` refuse such a file too. A refused edge also fails a query of one arc, while `--all` prints its refusals and passes.

`guts delay ... --benchmark N` times N answers (1 to 1,000,000) of the queried arcs from models read once, runs the same point once in a fresh libngspice worker, and prints the ratio (`doc/performance.md`). With `--json` it prints its figures as one object.

## How a run works

A run passes through six stages, and each stage reads only what the one before it made. `src/run.rs` calls them in order.

| stage | reads | makes | code |
|---|---|---|---|
| plan | the shipped typical Liberty, the configuration | the arcs with their side states, and every testbench with its conditions | `src/plan/` |
| simulate | the testbenches | one answer a run, cached under `build/cache/` | `src/simulate/`, `decks/` |
| measure | the waveforms in each worker | delays, slews and capacitances, and one data set a testbench under `build/data/` | `src/measure.rs` |
| fit | the data sets | one model a target and a summary a cell under `build/models/` | `src/fit/`, `src/models.rs` |
| write | the models and the shipped header | one Liberty file a corner under `build/liberty/`, and `build/report/fit.md` | `src/liberty/`, `src/report.rs` |
| check | all of the above | the verdicts of the own checks; `signoff` judges the Liberty | `src/check/` |

The plan stage reads the shipped typical Liberty for the header (units, thresholds, slew derate, driver waveform) and for each cell's pins, functions, three_state expressions, timing groups and index grids. An arc is keyed by its related pin, output, timing type and timing sense, so mux2_4's two S to X groups are two arcs. Each side state that sensitises an arc is simulated, and the largest delay and the largest slew of the states are kept. Inside guts, supplies are in V, temperatures in C, slews in ns and loads in pF; the library's own units are applied only where a Liberty file is read or written.

All the testbenches of a run go to the worker processes (`guts worker`) at once. A worker loads one testbench from `decks/` with ngSpice_Circ, reads the model library once, and runs each condition with `alter` and `option temp` followed by `tran`. The largest testbenches are handed out first. When no testbench is left that nobody holds, an idle worker joins the one with the most runs left for each of its holders, so the workers finish together. The waveforms stay in memory, and only the measured values leave the worker. Each result is cached by the SHA-256 of the rendered deck, the run's commands, the model library's content, the ngspice version and the measurement code's version.

The sample of each arc holds the shipped grid at 1.80 V and 25 C and at the four corners of the supply (1.60 V to 1.95 V) and temperature (-25 C to 100 C) range, and at each of 30 conditions (five supplies by six temperatures) the four corners of the slew and load plane and drawn points, with more drawn points in the regions of `[[sample.dense]]`. Each delay and slew is fitted by multiple linear regression, with the basis chosen by 10-fold cross-validation and by the selection points, after "Fast and Low-Error Prediction of Logic Gate Cell Characterization" (section II). Where that model misses the write rule, a model tree of 2 to 4 leaves with a basis in each leaf is fitted as well, and it ships if it meets a bound that the regression misses. Each output edge of an arc is written to Liberty only if its models stay within 3 % or 1.2 ps on the out-of-fold, test and selection points. In this release 30 of the 40 output edges of the six cells are written, and a2bb2o_1 is the only cell without `dont_use`; `signoff/pending` lists the other ten edges with their errors. You find the fitting method and its figures in `doc/fitting.md`, and each run's figures in `build/report/fit.md`.

A tri-state output's Liberty index is the total net capacitance: each external load of the sample plus the cell's own Z capacitance, which guts measures with the driver off. A combinational output's index is the external load itself.

## Run figures

Each worker times its testbench loads and its runs. `guts run` prints, and writes at the top of `build/report/fit.md`, the share of worker time spent in runs and the parallel efficiency (run time over wall time of the simulation times workers). `bench/schedule.sh` runs the embedded default from an empty build folder at 2, 6 and 8 workers and prints both figures for each; `doc/performance.md` keeps the figures of its runs.

## What a run leaves

`guts run` prints its progress as it simulates, then each arc it fits, the arcs it left out with their errors, the run figures of the workers, and each Liberty file it wrote. Its outputs go under the build folder. The models, the Liberty files, `report/fit.md` and `report/misses.txt` are written into a new folder `generations/N` first, and then the link `current` is turned to it with one rename. `models`, `liberty`, `report/fit.md` and `report/misses.txt` are links through `current`, so every command reads them at those paths, and a run that fails or is stopped leaves all four of the last run as they were, except that a run whose simulations failed removes the link `liberty` (below). Copy them with `cp -rL` to get the files rather than the links. A build folder written before the generations is moved under `generations/1` at the start of the next run, and anything else where one of these links or folders must go (a file named `report`, for example) stops `guts run` with its path before it simulates.

| path under the build folder | contents |
|---|---|
| `liberty/guts__CORNER.lib` | the Liberty file of each corner |
| `models/CELL/` | one model file a target (`ARC_EDGE_QUANTITY.json`) and the cell summary `cell.json` with the process and the header facts that the models were measured under, the pin capacitances of each state with the process, supply and temperature of each corner at which they were measured, the sample range of each arc, the figures and use bound of every fit, and the SHA-256 of each model file, taken when the models are stored |
| `data/CELL/ARC.csv` | the measured data set of each arc, a failed condition with its reason |
| `report/fit.md` | the run figures, and RMSE, R², error histograms and the basis study of every target |
| `report/misses.txt` | the output edges left out of the Liberty, by arc and edge with their errors, and any cell left out whole, which `guts check pending` holds against the `arc:CELL/ARC/EDGE` and `cell:CELL` rows of `signoff/pending`, figures included. It refuses a figure that is not finite or is under 1, because the build prints the worst error to two places and leaves an edge out only past the bound |
| `report/failed.txt` | the failed runs, when there are any |
| `report/check_*.md` | every value that an own check compared |
| `generations/N/`, `current` | the models, Liberty files, `fit.md` and `misses.txt` of the last run, and the link to them |
| `cache/`, `runs/worker-N/`, `netlists/` | the result cache, the worker folders with their logs, and the working copies of the cells' netlists |

Every command that reads `cell.json` refuses a summary whose capacitances at a corner were measured at another process, supply or temperature than the configured corner of that name, and names both. It also holds the summary against the cell in the kit's Liberty: each Z state must turn the driver off by the output's `three_state` function, and each output that the kit tri-states must have its Z capacitance, whatever arcs the summary holds. The checks that read `liberty/guts__CORNER.lib` (tables, kit-disable and z-capacitance) refuse a library whose name, `nom_voltage`, `nom_temperature` or default operating conditions differ from the configured corner, or whose process figures differ from the kit's `nom_process`.

The write rule is applied to each output edge of an arc. An edge whose models miss it is left out of the Liberty with its tables and listed in `signoff/pending` by arc and edge with its error, and an arc whose edges both miss has no timing group. Its cell is still written, so the arcs and edges that pass can be read, but it carries `dont_use : true` and a comment in its group that names each edge left out, because OpenSTA drops the paths through a missing arc without a word.

A three_state_disable group holds cell_rise (the 0 to Z delay) and cell_fall (1 to Z), and scalar zero transitions. The disable delay of each edge ends at a criterion on the driver current into a source that holds the output at 50 % of the supply: either the current has fallen to a share of its value before the edge, or the charge delivered after the input's 50 % point, or after the start of its edge, has reached a share of its total. Disable runs take a time step of at most 10 ps. Each edge's criterion is chosen against the shipped disable tables among those whose delay is continuous with slew. `doc/disable.md` gives the testbench, the choice and its figures.

A run in which any simulation failed lists every failed run on its output and in `report/failed.txt`, writes no models and no Liberty, removes the link `liberty` to the Liberty of an earlier run, and exits with an error. The next run that succeeds links it again. Failed runs are never cached, so the same command simulates them again.

## Limits

The kit's SPICE netlists carry no diffusion areas or wiring parasitics, so guts's delays at small loads are lower than the shipped tables, which were made from extracted layouts. In the CI run of commit 1030c1e the median error of the written tables against the kit's was 14.7 % over the six cells, within the plain bound of 25 %, which `signoff` holds for the corner as a whole. Taken cell by cell from its reference data, the median is 5.9 % for ebufn_1, 11.7 % for mux2_4, 15.4 % to 15.8 % for einvn_4, einvp_2 and a2bb2o_1, and 30.9 % for ebufn_8, the largest cell, whose missing parasitics weigh most. The extracted bound of 10 % waits for extracted netlists.

A pin capacitance is the charge that a ramp source on the pin delivers until the cell has settled, less the leakage current of the final state, divided by the swing. It is measured in each state of the other inputs (for the Z pin, each level of the data input with the driver off). Each ramp is its own run from the DC operating point of its start level, and the final state's leakage comes from an `op` analysis at the end level. The charge is read at window lengths of 1 ns to 100 ms from one transient, and a ramp settles at the first length from which the charge stays within 0.1 % at the length before and at every longer one. A ramp that has not settled by 100 ms fails the run with its charge at every length, and a state whose settled rising and falling ramps differ by more than 1 % is refused with both. A state's capacitance is the mean of its two ramps, and the written `capacitance` of a pin is that of its largest state, so the Z capacitance, which a tri-state index adds to the external load, is the largest data state as well. On a bus with several drivers, OpenSTA on this Liberty is therefore late on a rising edge through a weak driver: each off driver loads the net with its full-swing Z capacitance, far above the charge that it takes up to the 50 % point of a rising edge, so a path through ebufn_1 to a rising bus that ebufn_8, einvp_2 and einvn_4 share while off fails the 10 % path bound on its enable and its data input; falling edges of the same bus agree (`signoff/pending`, part:sdf-bus). An input's `rise_capacitance` and `fall_capacitance` are its largest rising-ramp and falling-ramp readings. In the run of commit cc27816 at tt, 25 C and 1.80 V (`guts run --jobs 3`) all 136 ramps settled, between 10 ns and 100 ms, and the two ramps of a state agreed within 0.195 %. The written Z capacitances were 1.6006 fF for ebufn_1, 12.7105 fF for ebufn_8, 3.1776 fF for einvp_2 and 6.3584 fF for einvn_4, 3.2 % to 3.3 % above those of the models committed before, which read two ramps 1 ns apart in one run. An enable pin's settled charge includes the open output of the driver drifting to its leakage level over milliseconds, which a bus would hold, and the enable pins' written capacitances are 1.1 % to 2.0 % above those written before. `guts check z-capacitance` holds the written Z capacitance within 10 % of the AC capacitance at 1 MHz with the driver off, averaged over seven biases. On that run the AC mean was 0.982 of the written value for ebufn_1, 0.983 for ebufn_8 and einvp_2 and 0.957 for einvn_4, while ebufn_1's AC capacitance at mid-swing alone lies 6.3 % above it. `doc/capacitance.md` gives the testbench, the rule and the figures.

## Files

| path | contents |
|---|---|
| `src/` | the guts crate, one folder or file a stage |
| `decks/` | SPICE testbench templates |
| `config/default.toml` | the embedded default: cells, conditions, sample sizes and seeds |
| `models/` | committed model files, generated by `guts run` |
| `liberty/` | committed Liberty sample, generated by `guts run` |
| `sta/` | Tcl for OpenSTA |
| `bench/` | the scheduling benchmark |
| `signoff/` | the sign-off configuration, its locked limits and the open list |
| `tests/` | tests, with inputs the project writes in `tests/cases/`, and fault patches in `tests/faults/` |
| `doc/` | the fitting study, the run figures and the table of the design review findings |
