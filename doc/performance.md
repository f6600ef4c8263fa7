# Run figures

`guts run` spends its time in the worker processes, each of which loads one testbench (the model library with it) and then runs transients on it. Two figures tell how well that time is used, and `guts run` prints both and writes them at the top of `build/report/fit.md`.

| figure | definition | target on the CI sample |
|---|---|---|
| run share | time in runs over the lifetime of every worker process | at least 95 % |
| parallel efficiency | time in runs over the wall time of the simulation times the workers | at least 90 % |

A run is timed from its first `alter` to its measured values, a load from the start of ngSpice_Circ to its end. You can measure both figures on your machine with `bench/schedule.sh`, which runs the CI sample (the cells that `.ci/run` simulates afresh) from an empty build folder at 2, 6 and 8 workers and prints a table.

## Scheduling

All the testbenches of a run are handed to the workers at once, largest first, and a worker keeps its testbench until it has no runs left. When no testbench is left that nobody holds, an idle worker joins the testbench with the most runs left for each of its holders, and the holders then share its runs one at a time. A worker does not join when fewer than 24 runs a holder are left, because the join costs a library load. Every testbench takes a new worker process, because a second circuit loaded into one libngspice instance took 22 s and a third 40 s, against 7 s to 8 s for the first.

Before this, each arc was simulated on its own, and its runs were cut in halves until every worker had a batch. The workers then waited for the slowest batch of each arc before the next arc started.

## Figures

Each row is one `guts run` of the CI sample (7,962 transients) from an empty build folder, made by `bench/schedule.sh` on the development machine, which reports 8 cores. Before is commit fd0d5e2 (arc by arc, halved batches), run with the benchmark script of commit 400b9a6, which only adds the folder for its logs. After is commit 400b9a6. The machine was not reserved. Other builds and tests ran beside the runs marked with a star, and one short build beside the second run at 6 workers.

| workers | before: wall s | share % | efficiency % | after: wall s | share % | efficiency % | after: loads |
|---|---|---|---|---|---|---|---|
| 2 | 704.0 * | 87.7 | 84.4 | 664.4 * | 91.6 | 91.2 | 12 |
| 6 | 439.6 * | 71.4 | 49.5 | 205.8 * | 90.2 | 89.4 | 16 |
| 6 | | | | 254.9 | 88.2 | 87.1 | 18 |
| 8 | 262.0 * | 70.1 | 61.7 | 208.1 * | 85.9 | 85.6 | 22 |

The wall time is that of the simulation alone, without the fitting and the Liberty writing that follow it.

## Figures with the disable arcs

The disable arcs, one edge a run for the enable and disable testbenches, and the dense sample points at the hot, high-supply face brought the CI sample to 10,829 runs in 14 testbenches. The table below is `bench/schedule.sh` at commit becd420 on the same machine, with nothing else running. The wall time is that of the whole `guts run`, fitting and Liberty writing included, and the loads are those that the run printed.

| workers | guts run s | simulation wall s | share % | efficiency % | loads |
|---|---|---|---|---|---|
| 2 | 488 | 468.2 | 91.2 | 91.2 | 13 |
| 6 | 183 | 159.5 | 88.7 | 86.3 | 17 |
| 8 | 159 | 137.4 | 85.9 | 85.5 | 23 |

## Why the targets are missed

The run share is bounded by the library loads. A testbench load took 7.2 s to 10.4 s on this machine in the runs of commit 400b9a6 (8.8 s at 2 workers) and 5.8 s to 6.5 s in those of commit becd420, where the targets were set from a load of 2 s. The CI sample has 12 testbenches (six arcs and six capacitance testbenches of a few runs each), so even with no join the loads cost 106 s against 1,212 s of runs at 2 workers, a share of 92 %. At 8 workers every worker loads at least once and the loads slow down to 10.4 s each, and the runs themselves took 18 % longer than at 2 workers (1,425 s against 1,212 s for the same runs), so the efficiency falls with them. Two runs at 6 workers differed by 2.3 points of efficiency, so a single figure is good to about that.

Both targets stand in `signoff/pending` with these figures. Since finding 73 of the design review each capacitance ramp is its own run to 100 ms, so the capacitance testbenches weigh more than in the runs above: in `guts run --jobs 3` at commit cc27816 the 136 capacitance runs of the six cells took 180.7 s of worker time (1.33 s a run) and their 19 testbench loads 390.4 s. Folding the five input-capacitance testbenches into the arc testbenches of the same cells would save five loads, about 45 s of worker time at 8.8 s a load. By that count the share at 2 workers would rise by about 3 points, still short of 95 % at 6 and 8 workers.

## Queries

`guts delay ... --benchmark N` reads the models of the queried arcs once, times N answers, then runs the same point once in a fresh libngspice worker on the kit's netlist and prints both times and their ratio. Two runs at commit 60d22c0 on ebufn_1's A to Z arc at 1.73 V, 61 C, a slew of 0.3 ns and a total load of 0.01 pF gave the figures below. The machine ran nothing else.

| run | a query (four models) | the transient | the testbench load | ratio to the transient | ratio with the load |
|---|---|---|---|---|---|
| 1 | 4.67 us | 27.1 ms | 5.16 s | 5.8e3 | 1.1e6 |
| 2 | 3.92 us | 27.1 ms | 5.29 s | 6.9e3 | 1.4e6 |

The target is a ratio of at least 10^5. A fresh run of one point needs the testbench load, and against that the ratio meets it. Against the transient alone it does not, because a transient at a small load takes tens of milliseconds and a query of four models with 165 to 255 terms each takes microseconds, so the figure stands in `signoff/pending`.
