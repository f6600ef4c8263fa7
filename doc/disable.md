# Disable arcs

A three_state_disable arc gives the time from the enable input's edge until the driver has let go of its output. The shipped header names no criterion for that moment, so guts measures it with criteria of its own and chooses one for each edge against the shipped disable tables, among the criteria whose delay is continuous with slew.

## Testbench and criteria

`decks/disable.sp` holds Z at the output threshold (50 % of the supply) with an ideal source, `v_hold`, so the load plays no part, as in the shipped tables, whose rows are flat along index_2. Each run starts from the operating point of a driver that is on, with its data inputs at one state, and the enable input then turns it off with the header's driver waveform. The disable delay is the time from the enable input at 50 % of the supply until the current in `v_hold` meets the criterion of the edge. Two kinds of criterion are measured:

| criterion | met when | sign of the delay |
|---|---|---|
| current share | the current has first fallen to the share of its value before the edge | negative where the current falls before the input's 50 % point, as the shipped 1 to Z values do at slow slews |
| charge share | the charge delivered since the input's 50 % point, less the settled current times the time, reaches the share of its total over a window of fixed length | never negative, because the charge is counted from the input's 50 % point |

The settled current is the current at the end of the charge window. Over the last tenth of the window the current must stay within 1 % of its fall from the value before the edge to the settled value, and the charge over the window must flow the way the current falls.

| setting | value | where |
|---|---|---|
| held level | the output threshold of the header (50 %) | `decks/disable.sp`, `src/simulate/deck.rs` |
| criterion of each edge | 0 to Z: current 50 %, 1 to Z: charge 50 % | `[disable] zero_to_z` and `one_to_z` in `config/default.toml` |
| charge window | 2.5 ns | `[disable] charge_window_ns` |
| edges | 0 to Z from a state that drives Z low, 1 to Z from one that drives it high, each its own run | `src/plan/arcs.rs` |
| side states | every data state, the latest release of each edge kept | `src/measure.rs` |

The charge window outlasts the slowest input ramp, which passes its 50 % point 1.25 ns before it ends at a slew of 1.5 ns. An earlier run of `guts check disable-criterion` with `charge_window_ns = 1.0`, on the measurement code of commit 7b74ccd before it was committed, ended the window while the input still moved, and every charge criterion stepped at slews above 1.2 ns (ebufn_1 1 to Z at charge 50 %, 1.60 V and -25 C: 161.3 ps at 1.066 ns, 140.7 ps at 1.194 ns, 169.5 ps at 1.339 ns).

A run fails when the current before the edge is under 1 µA, when it moves by more than 1 % between the middle of the lead-in and the edge, when it has not fallen to a current share by the end of the run, when the end of the charge window has not settled, or when the charge flows the wrong way. A run whose current moves before the edge or falls too late is repeated with the times doubled, at most three times. An unsettled charge window is not repeated, because its length is fixed.

## Which edge each table holds

In the written group, cell_rise holds the 0 to Z delay and cell_fall the 1 to Z delay. OpenSTA's Liberty reader builds the disable arcs that way (`LibertyBuilder::makeTristateDisableArcs` gives the rise model to the 0 to Z transition and the fall model to 1 to Z), and the shipped groups agree with it. In ebufn_1 the enable pin TE_B drives the gate of the pull-up's series PMOS directly, while the pull-down's series NMOS is driven through an inverter. The pull-up therefore starts to turn off while TE_B is still low, and the shipped cell_fall is the table that turns negative at slow slews (-58.6 ps at 1.5 ns). The study below also reads each edge against the other table. For the candidates with the least medians (current 2 % on 0 to Z, current 7 % on 1 to Z) the other table is far worse (134.1 % and 63.1 %). For the continuous criteria that are chosen it is better (37.7 % and 57.6 %), so these agree poorly with the shipped tables either way. The rise_transition and fall_transition of the group are scalar zero, as in the shipped groups, because a released output has no slew.

## Choice of the criteria

`guts check disable-criterion` runs the disable testbench of the four drivers (`study_cells` and `report_cells`) with every candidate in the same runs, at two sets of points:

| points | conditions | slews | use |
|---|---|---|---|
| shipped | 1.80 V and 25 C | the seven shipped slews | the median relative error against every entry of the shipped table of the edge |
| sweep | the 30 sample conditions (`[sample]` supplies by temperatures) | 45 slews from 0.01 ns to 1.5 ns, 20 a decade (`sweep_per_decade`) | the continuity test |

A candidate is continuous on an edge when no point of any driver's sweep departs from the local trend by more than half the write bound (`continuity_share` of `[fit] write_relative` and `write_absolute_ns`), that is 1.5 % of the point's value or 0.6 ps, whichever is larger. The departure of a point is its step less the mean of the two steps beside it, so a step is judged when a step lies on each side of it. A step of J shows as J at its point and as J/2 of the other sign at its two neighbours. Each edge chooses on its own the continuous candidate with the least median over ebufn_1 and ebufn_8, and the check fails unless that is the configured criterion of the edge. It prints each candidate's medians per edge and per driver, the worst point of each driver where a candidate leaves the trend, and a note for each driver whose median at the configured criterion is over 25 %. The report goes to `build/report/disable_criterion.md`, every point past the trend to `build/report/disable_continuity.csv` and every sweep value to `build/report/disable_sweeps.csv`.

The current shares are 1 % to 8 % in steps of 1 %, 10 %, 20 % and 50 %, dense where the median of the earlier study was least. The charge shares are 10 %, 25 %, 50 %, 75 % and 90 %. They span the charge from its first part, which follows the fast turn-off of the series device, to its last, which the slow discharge of the node between the series devices dominates, and stop short of 100 %, where the crossing would follow the noise of the settled current.

The figures below come from `guts check disable-criterion` at commit 7b74ccd. Medians are against the shipped table of the edge (cell_rise for 0 to Z, cell_fall for 1 to Z), einvp_2 and einvn_4 are reported only, and the last column reads the study cells against the other table.

0 to Z:

| criterion | points past the trend | median, study cells | ebufn_1 | ebufn_8 | einvp_2 | einvn_4 | other table |
|---|---|---|---|---|---|---|---|
| current 1 % | 151 | 12.9 % | 16.3 % | 9.9 % | 250.2 % | 4.3 % | 164.4 % |
| current 2 % | 115 | 6.3 % | 10.0 % | 3.1 % | 156.4 % | 6.6 % | 134.1 % |
| current 3 % | 89 | 11.9 % | 16.2 % | 11.2 % | 82.1 % | 12.4 % | 119.0 % |
| current 4 % | 70 | 17.8 % | 20.2 % | 16.9 % | 36.4 % | 18.4 % | 108.6 % |
| current 5 % | 67 | 22.2 % | 23.2 % | 21.3 % | 21.7 % | 22.1 % | 100.6 % |
| current 6 % | 56 | 25.3 % | 25.7 % | 25.0 % | 14.2 % | 25.1 % | 93.6 % |
| current 7 % | 51 | 27.2 % | 27.8 % | 26.8 % | 17.2 % | 27.6 % | 87.2 % |
| current 8 % | 42 | 29.2 % | 29.8 % | 27.8 % | 25.3 % | 29.7 % | 82.0 % |
| current 10 % | 34 | 32.9 % | 33.4 % | 29.7 % | 41.4 % | 31.9 % | 74.1 % |
| current 20 % | 2 | 42.8 % | 44.1 % | 36.7 % | 117.0 % | 40.7 % | 53.0 % |
| current 50 % | 0 | 54.0 % | 54.6 % | 50.9 % | 267.2 % | 51.2 % | 37.7 % |
| charge 10 % | 0 | 95.1 % | 95.3 % | 95.1 % | 88.1 % | 95.1 % | 92.5 % |
| charge 25 % | 5 | 87.7 % | 88.3 % | 87.5 % | 67.1 % | 87.7 % | 81.4 % |
| charge 50 % | 18 | 75.9 % | 76.3 % | 74.2 % | 34.7 % | 74.7 % | 63.0 % |
| charge 75 % | 39 | 62.6 % | 62.9 % | 58.6 % | 108.6 % | 61.2 % | 54.3 % |
| charge 90 % | 22 | 48.6 % | 50.0 % | 45.0 % | 334.9 % | 49.3 % | 38.0 % |

1 to Z:

| criterion | points past the trend | median, study cells | ebufn_1 | ebufn_8 | einvp_2 | einvn_4 | other table |
|---|---|---|---|---|---|---|---|
| current 1 % | 289 | 412.1 % | 507.0 % | 215.0 % | 46.1 % | 326.6 % | 77.4 % |
| current 2 % | 310 | 204.3 % | 331.8 % | 138.4 % | 22.1 % | 209.4 % | 33.6 % |
| current 3 % | 324 | 132.0 % | 192.5 % | 47.2 % | 8.4 % | 116.4 % | 29.2 % |
| current 4 % | 337 | 98.7 % | 136.6 % | 16.9 % | 2.1 % | 79.1 % | 44.4 % |
| current 5 % | 319 | 76.9 % | 99.8 % | 10.2 % | 7.7 % | 29.1 % | 49.5 % |
| current 6 % | 268 | 48.1 % | 53.5 % | 21.6 % | 10.6 % | 16.3 % | 56.4 % |
| current 7 % | 273 | 26.9 % | 22.7 % | 26.9 % | 13.4 % | 13.0 % | 63.1 % |
| current 8 % | 252 | 32.2 % | 26.0 % | 33.2 % | 15.7 % | 15.3 % | 68.9 % |
| current 10 % | 225 | 51.4 % | 27.0 % | 59.0 % | 19.3 % | 47.0 % | 78.1 % |
| current 20 % | 143 | 105.4 % | 107.2 % | 103.6 % | 29.2 % | 105.9 % | 102.1 % |
| current 50 % | 24 | 192.4 % | 221.2 % | 163.5 % | 42.1 % | 186.6 % | 136.4 % |
| charge 10 % | 0 | 94.8 % | 93.2 % | 96.3 % | 93.8 % | 95.3 % | 94.7 % |
| charge 25 % | 0 | 85.5 % | 81.0 % | 89.6 % | 84.6 % | 86.7 % | 84.7 % |
| charge 50 % | 0 | 76.5 % | 70.3 % | 80.0 % | 69.2 % | 75.4 % | 57.6 % |
| charge 75 % | 0 | 182.1 % | 264.7 % | 99.2 % | 52.7 % | 159.7 % | 33.5 % |
| charge 90 % | 0 | 457.2 % | 605.6 % | 274.6 % | 36.9 % | 403.7 % | 99.1 % |

The points past the trend fall on the drivers as follows (0 to Z, then 1 to Z, by ebufn_1, ebufn_8, einvp_2 and einvn_4):

| criterion | 0 to Z | 1 to Z |
|---|---|---|
| current 1 % | 33, 0, 108, 10 | 90, 106, 11, 82 |
| current 2 % | 15, 0, 99, 1 | 93, 123, 0, 94 |
| current 3 % | 5, 0, 84, 0 | 104, 103, 0, 117 |
| current 4 % | 0, 0, 70, 0 | 111, 88, 1, 137 |
| current 5 % | 0, 0, 67, 0 | 123, 64, 2, 130 |
| current 6 % | 0, 0, 56, 0 | 128, 50, 0, 90 |
| current 7 % | 0, 0, 51, 0 | 132, 48, 0, 93 |
| current 8 % | 0, 0, 42, 0 | 121, 49, 0, 82 |
| current 10 % | 0, 0, 34, 0 | 103, 45, 0, 77 |
| current 20 % | 0, 0, 2, 0 | 65, 15, 0, 63 |
| current 50 % | 0, 0, 0, 0 | 0, 0, 0, 24 |
| charge 10 % | 0, 0, 0, 0 | 0, 0, 0, 0 |
| charge 25 % | 5, 0, 0, 0 | 0, 0, 0, 0 |
| charge 50 % | 18, 0, 0, 0 | 0, 0, 0, 0 |
| charge 75 % | 36, 0, 1, 2 | 0, 0, 0, 0 |
| charge 90 % | 6, 0, 7, 9 | 0, 0, 0, 0 |

Some of the worst points, from the same report:

| criterion | driver and edge | condition | slew (ns) | value (ps) | departure (ps) | allowed (ps) |
|---|---|---|---|---|---|---|
| current 5 % | ebufn_1 1 to Z | 1.60 V, -25 C | 0.1093 | 43.40 | -17.31 | 0.65 |
| current 5 % | ebufn_8 1 to Z | 1.60 V, -25 C | 0.0492 | 57.57 | -11.18 | 0.86 |
| current 5 % | einvn_4 1 to Z | 1.60 V, 25 C | 0.1093 | 57.94 | -10.82 | 0.87 |
| current 5 % | einvp_2 0 to Z | 1.70 V, 75 C | 0.0350 | 23.89 | -3.02 | 0.60 |
| current 50 % | einvn_4 1 to Z | 1.60 V, 25 C | 0.0158 | 10.99 | -1.20 | 0.60 |
| charge 50 % | ebufn_1 0 to Z | 1.95 V, -25 C | 1.0659 | 16.72 | 1.86 | 0.60 |

The current shares step on the edge whose release runs through the node between the series devices: 1 to Z of ebufn_1, ebufn_8 and einvn_4, and 0 to Z of einvp_2, whose enable is active high. On the other edge of each driver the shares from 4 % up are continuous, but the choice is made per edge over all four drivers, so einvp_2's steps rule them out on 0 to Z. The charge shares are continuous on 1 to Z everywhere and on ebufn_8, einvp_2 and einvn_4 up to 50 % on 0 to Z. ebufn_1's 0 to Z charge delays bend sharply at slews above 1 ns.

The study chooses current 50 % for 0 to Z (54.0 %) and charge 50 % for 1 to Z (76.5 %), and these are configured. No continuous candidate comes near the 25 % of the kit-disable gate on either edge. The candidates within it (current 2 % at 6.3 % on 0 to Z, current 7 % at 26.9 % on 1 to Z) step with slew. Some points past the trend come from the time step rather than from the circuit. The counts of the current shares moved by up to 6 points an edge and criterion between the earlier run with a 1.0 ns charge window and this one, whose runs differ only in their stop time. A hand-built deck of the same testbench, run by the ngspice program with a fixed 1 ps step, gave these 0 to Z delays beside the sweep's:

| driver and criterion | condition | slew (ns) | sweep (ps) | 1 ps step (ps) |
|---|---|---|---|---|
| ebufn_1, current 2 % | 1.80 V, 100 C | 0.0618 | 56.67 | 56.67 |
| ebufn_1, current 2 % | 1.80 V, 100 C | 0.0693 | 56.84 | 57.64 |
| ebufn_1, current 2 % | 1.80 V, 100 C | 0.0778 | 58.53 | 58.56 |
| einvp_2, current 5 % | 1.70 V, 75 C | 0.0312 | 26.72 | 26.72 |
| einvp_2, current 5 % | 1.70 V, 75 C | 0.0350 | 23.89 | 23.91 |

ebufn_1's point at 0.0693 ns reads 0.80 ps (1.4 %) early, and with the 1 ps values it departs by -0.37 ps, within the 0.85 ps allowed. einvp_2's step of 2.8 ps is in the circuit. The time step of the disable runs was not checked against a 1 ps step at a share of a few percent of the current, where the current falls slowly and a small error in it moves the crossing far.

The check ran 10,840 runs in 4 testbenches (4 drivers by 271 points by 2 states, 56 of them at the shipped slews). The run that first made these figures, with nothing cached and the same measurement code, took 9 min 35 s of wall time at `--jobs 2` on this machine, shared with other work, which is within the 55 minutes that CI allows on 2 cores. At commit 7b74ccd the figures were printed again from the cache.

## Models and the write rule

The disable delays are fitted over the whole range like every target, by the same candidates. The figures below come from `guts run --cells CELL --arcs ARC --jobs 2` for each of the four drivers, one after the other into one build folder, at commit 7b74ccd, each driver's worst ratio to the write bound read from its `build/report/fit.md`.

| driver | 0 to Z (cell_rise), current 50 % | 1 to Z (cell_fall), charge 50 % |
|---|---|---|
| ebufn_1 | 0.45, written | 2.88, left out |
| ebufn_8 | 0.19, written | 3.77, left out |
| einvn_4 | 0.35, written | 2.63, left out |
| einvp_2 | 0.01, written | 0.15, written |

The 1 to Z charge delays are continuous on the sweeps, but their models still miss the write rule on the three drivers that enable with TE_B. On the sweeps of those three drivers their values span 6.8 ps to 383.1 ps (ebufn_8 at 1.60 V and -25 C reaches 383.1 ps at 1.5 ns), and the chosen bases leave test RMS errors of 3.41 ps, 3.12 ps and 2.51 ps.

The same four runs with current 5 % on both edges (`--config` with only `zero_to_z` and `one_to_z` changed, every run from the cache) give the figures of the criterion used before:

| driver | 0 to Z, current 5 % | 1 to Z, current 5 % |
|---|---|---|
| ebufn_1 | 0.42, written | 4.65, left out |
| ebufn_8 | 0.23, written | 2.84, left out |
| einvn_4 | 0.33, written | 3.40, left out |
| einvp_2 | 2.65, left out | 0.16, written |

## The kit-disable gate

`guts check kit-disable` compares every written disable table of the reference corner with the shipped one at every shipped grid point (a shipped load outside the written index is read at the nearest written load, since the value does not depend on the load) and holds the median relative error over every written disable table to 25 %. Every configured driver must be written with its three_state, and a driver that is missing fails the gate by name. Each driver's median is printed. A table left out under the write rule is named and not judged. The gate fails when no configured driver has a written disable table, and it is N/A only when the configuration has no driver.

| driver | tables compared | points | median, configured criteria | median, current 5 % on both edges |
|---|---|---|---|---|
| ebufn_1 | cell_rise | 49 | 54.76 % | 23.29 % |
| ebufn_8 | cell_rise | 49 | 50.92 % | 21.32 % |
| einvn_4 | cell_rise | 49 | 51.26 % | 22.16 % |
| einvp_2 | cell_rise and cell_fall (current 5 %: cell_fall) | 98 (49) | 82.46 % | 7.66 % |
| all four, the gate | | 245 (196) | 63.70 %, FAIL | 19.79 %, PASS |

The figures come from `guts check kit-disable --build FOLDER` on the two build folders of the section above, at commit 7b74ccd, the second with the same `--config`. With the criteria that the continuity rule chooses the gate fails, and with current 5 % on both edges it passes while the criterion study fails on both edges. No configuration passes both today.

## Second simulation

`tests/ngspice.rs` compares one disable run of ebufn_1 through guts's testbench and measurement with a hand-built deck measured by ngspice's own `meas`, at 1.80 V, 25 C and a slew of 0.2823 ns, within 1 % or 0.5 ps. For current 5 % it gave 61.52 ps against 61.52 ps (0 to Z) and 34.62 ps against 34.63 ps (1 to Z) at commit 7b74ccd. A second test measures charge 50 % over a window of 2.5 ns with ngspice's `integ` on the same hand-built deck, and gave 17.63 ps against 17.63 ps (0 to Z) and 61.87 ps against 61.90 ps (1 to Z) at the same commit. The two edges differ by far more than the bound, so a swap of the edges or a factor of 2 fails either test. `guts check tables` measures a charge criterion the same way, with `let` and `integ` statements between its `meas` statements. On the build folder of the configured criteria at commit 7b74ccd (`guts check tables --jobs 4 --build FOLDER`) it passed, with 28 disable values among the 364 compared, the worst at 0.214 times the bound (einvn_4 0 to Z) and einvp_2's written 1 to Z charge table within 0.082 times.
