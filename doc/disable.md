# Disable arcs

A three_state_disable arc gives the time from the enable input's edge until the driver has let go of its output. The shipped header names no criterion for that moment, so guts measures it with criteria of its own and chooses one for each edge against the shipped disable tables, among the criteria whose delay is continuous with slew.

## Testbench and criteria

`decks/disable.sp` holds Z at the output threshold (50 % of the supply) with an ideal source, `v_hold`, so the load plays no part, as in the shipped tables, whose rows are flat along index_2. Each run starts from the operating point of a driver that is on, with its data inputs at one state, and the enable input then turns it off with the header's driver waveform. The disable delay is the time from the enable input at 50 % of the supply until the current in `v_hold` meets the criterion of the edge. Three kinds of criterion are measured:

| criterion | met when | sign of the delay |
|---|---|---|
| current share | the current has first fallen to the share of its value before the edge | negative where the current falls before the input's 50 % point, as the shipped 1 to Z values do at slow slews |
| charge share | the charge delivered since the input's 50 % point, less the settled current times the time, reaches the share of its total over a window of fixed length | never negative, because the charge is counted from the input's 50 % point |
| start charge share | the same charge counted from the start of the input edge (its 0 % point), over a window of the same length from there | negative where the share is reached before the input's 50 % point |

The settled current is the current at the end of the charge window. Over the last tenth of the window the current must stay within 1 % of its fall from the value before the edge to the settled value, and the charge over the window must flow the way the current falls.

| setting | value | where |
|---|---|---|
| held level | the output threshold of the header (50 %) | `decks/disable.sp`, `src/simulate/deck.rs` |
| criterion of each edge | 0 to Z: current 50 %, 1 to Z: charge 50 % | `[disable] zero_to_z` and `one_to_z` in `config/default.toml` |
| charge window | 2.5 ns, for both origins | `[disable] charge_window_ns` |
| time step | at most 1 ps | `DISABLE_MAX_STEP` in `src/simulate/deck.rs` |
| edges | 0 to Z from a state that drives Z low, 1 to Z from one that drives it high, each its own run | `src/plan/arcs.rs` |
| side states | every data state, the latest release of each edge kept | `src/measure.rs` |

The charge window outlasts the slowest input ramp, which passes its 50 % point 1.25 ns before it ends at a slew of 1.5 ns. An earlier run of `guts check disable-criterion` with `charge_window_ns = 1.0`, on the measurement code of commit 7b74ccd before it was committed, ended the window while the input still moved, and every charge criterion stepped at slews above 1.2 ns (ebufn_1 1 to Z at charge 50 %, 1.60 V and -25 C: 161.3 ps at 1.066 ns, 140.7 ps at 1.194 ns, 169.5 ps at 1.339 ns). Counted from the start of the edge, the same window ends just as the slowest ramp ends, and the start charge shares up to 75 % are continuous on every sweep.

A run fails when the current before the edge is under 1 µA, when it moves by more than 1 % between the middle of the lead-in and the edge, when it has not fallen to a current share by the end of the run, when the end of the charge window has not settled, or when the charge flows the wrong way. A run whose current moves before the edge or falls too late is repeated with the times doubled, at most three times. An unsettled charge window is not repeated, because its length is fixed.

## Time step

The disable runs take a time step of at most 1 ps, where the data arcs take 20 ps. A share of a few percent of the current is met where the current falls slowly, so a small error in the current moves the crossing far. The step was chosen by running the disable testbench at the points below with the time step capped at 20, 10, 5, 2 and 1 ps, both data states a point and 13 candidates a run (current 1, 2, 3, 5, 7, 10 and 50 %, charge and start charge 10, 50 and 90 %).

| driver | condition | slew (ns) | why it was picked |
|---|---|---|---|
| ebufn_1 | 1.80 V, 100 C | 0.0693 | stepped at current 2 % in the study of commit 7b74ccd |
| ebufn_1 | 1.60 V, -25 C | 1.5 | slowest slew, cold and low supply |
| ebufn_1 | 1.60 V, -25 C | 0.1093 | worst point of current 5 % on 1 to Z |
| ebufn_1 | 1.95 V, -25 C | 1.0659 | worst point of charge 50 % on 0 to Z |
| ebufn_8 | 1.60 V, -25 C | 0.0492 | worst point of current 5 % on 1 to Z |
| einvp_2 | 1.70 V, 75 C | 0.0350 | worst point of current 5 % on 0 to Z |
| einvp_2 | 1.60 V, -25 C | 0.6 | slow slew, cold and low supply |

Each cell gives the worst relative error of the group against the 1 ps step over the 14 runs, its difference in ps and where it lies:

| cap (ps) | worker time a run (s) | current 1 % and 2 % | current 3 % to 50 % | charge | start charge |
|---|---|---|---|---|---|
| 20 | 0.108 | 1.29 % (-1.17 ps, ebufn_1 0 to Z, current 1 %) | 0.23 % (under 0.005 ps, ebufn_1 0 to Z, current 5 %) | 0.34 % (-0.22 ps, einvp_2 0 to Z, charge 50 %) | 0.14 % (-0.09 ps, ebufn_1 0 to Z, start charge 90 %) |
| 10 | 0.142 | 1.24 % (-0.71 ps, ebufn_1 0 to Z, current 2 %) | 0.23 % (under 0.005 ps, ebufn_1 0 to Z, current 5 %) | 0.19 % (-0.83 ps, ebufn_8 1 to Z, charge 90 %) | 0.14 % (-0.06 ps, ebufn_1 1 to Z, start charge 90 %) |
| 5 | 0.206 | 1.31 % (-0.75 ps, ebufn_1 0 to Z, current 2 %) | 0.31 % (under 0.005 ps, ebufn_1 0 to Z, current 5 %) | 0.11 % (-0.02 ps, ebufn_1 0 to Z, charge 50 %) | 0.13 % (under 0.005 ps, einvp_2 0 to Z, start charge 90 %) |
| 2 | 0.363 | 1.06 % (-0.61 ps, ebufn_1 0 to Z, current 2 %) | 0.29 % (under 0.005 ps, ebufn_1 0 to Z, current 5 %) | 0.11 % (-0.02 ps, ebufn_1 0 to Z, charge 50 %) | 0.13 % (under 0.005 ps, einvp_2 0 to Z, start charge 90 %) |
| 1 | 0.818 | reference | | | |

The charge criteria of both origins meet 0.2 % from a cap of 5 ps, and the current shares from 3 % up miss it only on a value of 1.13 ps (ebufn_1 0 to Z at 1.95 V, -25 C and 1.0659 ns), by under 0.005 ps. The shares of 1 % and 2 % miss it at every cap above 1 ps, at ebufn_1's 0 to Z at 1.80 V, 100 C and 0.0693 ns (2 %) and at 1.60 V, -25 C and 0.1093 ns (1 %), and their errors do not shrink steadily with the cap. At 2 ps they are 0.61 ps and 0.80 ps, past even the 0.6 ps of the continuity limit, so no floor would admit that cap. The disable runs therefore take the 1 ps step itself, which costs about 7.6 times the worker time of a run at 20 ps (0.818 s against 0.108 s). The worker times were taken with one worker while the criterion study ran on five others, so they are slower than on an idle machine. The figures come from `cargo test --release --test ngspice disable_step_survey -- --ignored --nocapture`, on the code of commit ab3047e before it was committed. `disable_runs_take_the_one_picosecond_step` in `tests/ngspice.rs` pins the cap. The testbench of `guts check tables` (`decks/check_disable.sp`) already runs with a 1 ps cap (`MAX_STEP` in `src/check/tables.rs`) and is unchanged.

## Which edge each table holds

In the written group, cell_rise holds the 0 to Z delay and cell_fall the 1 to Z delay. OpenSTA's Liberty reader builds the disable arcs that way (`LibertyBuilder::makeTristateDisableArcs` gives the rise model to the 0 to Z transition and the fall model to 1 to Z), and the shipped groups agree with it. In ebufn_1 the enable pin TE_B drives the gate of the pull-up's series PMOS directly, while the pull-down's series NMOS is driven through an inverter. The pull-up therefore starts to turn off while TE_B is still low, and the shipped cell_fall is the table that turns negative at slow slews (-58.6 ps at 1.5 ns). The study below also reads each edge against the other table. For the candidates with the least medians (current 2 % on 0 to Z, current 7 % on 1 to Z) the other table is far worse (134.1 % and 63.1 %). For the continuous criteria that are chosen it is better (37.7 % and 57.6 %), so these agree poorly with the shipped tables either way. The rise_transition and fall_transition of the group are scalar zero, as in the shipped groups, because a released output has no slew.

## Choice of the criteria

`guts check disable-criterion` runs the disable testbench of the four drivers (`study_cells` and `report_cells`) with every candidate in the same runs, at two sets of points:

| points | conditions | slews | use |
|---|---|---|---|
| shipped | 1.80 V and 25 C | the seven shipped slews | the median relative error against every entry of the shipped table of the edge |
| sweep | the 30 sample conditions (`[sample]` supplies by temperatures) | 45 slews from 0.01 ns to 1.5 ns, 20 a decade (`sweep_per_decade`) | the continuity test |

A candidate is continuous on an edge when no point of any driver's sweep departs from the local trend by more than half the write bound (`continuity_share` of `[fit] write_relative` and `write_absolute_ns`), that is 1.5 % of the point's value or 0.6 ps, whichever is larger. The departure of a point is its step less the mean of the two steps beside it, so a step is judged when a step lies on each side of it. A step of J shows as J at its point and as J/2 of the other sign at its two neighbours. Each edge chooses on its own the continuous candidate with the least median over ebufn_1 and ebufn_8, and the check fails unless that is the configured criterion of the edge. It prints each candidate's medians per edge and per driver, the worst point of each driver where a candidate leaves the trend, and a note for each driver whose median at the configured criterion is over 25 %. The report goes to `build/report/disable_criterion.md`, every point past the trend to `build/report/disable_continuity.csv` and every sweep value to `build/report/disable_sweeps.csv`.

The current shares are 1 % to 8 % in steps of 1 %, 10 %, 20 % and 50 %, dense where the median of the earlier study was least. The charge shares are 10 %, 25 %, 50 %, 75 % and 90 %, for each origin of the charge. They span the charge from its first part, which follows the fast turn-off of the series device, to its last, which the slow discharge of the node between the series devices dominates, and stop short of 100 %, where the crossing would follow the noise of the settled current. The start charge shares were added because the shipped 1 to Z values turn negative at slow slews, which a charge counted from the input's 50 % point can never do.

The figures below come from `guts check disable-criterion --jobs 5` at commit ab3047e, with every run simulated anew at the 1 ps step. Medians are against the shipped table of the edge (cell_rise for 0 to Z, cell_fall for 1 to Z), einvp_2 and einvn_4 are reported only, and the last column reads the study cells against the other table.

0 to Z:

| criterion | points past the trend | median, study cells | ebufn_1 | ebufn_8 | einvp_2 | einvn_4 | other table |
|---|---|---|---|---|---|---|---|
| current 1 % | 144 | 12.9 % | 16.4 % | 9.9 % | 250.2 % | 4.4 % | 164.5 % |
| current 2 % | 112 | 6.3 % | 10.0 % | 3.1 % | 156.4 % | 6.6 % | 134.1 % |
| current 3 % | 87 | 11.9 % | 16.2 % | 11.2 % | 82.1 % | 12.4 % | 119.0 % |
| current 4 % | 69 | 17.7 % | 20.2 % | 16.9 % | 36.4 % | 18.4 % | 108.6 % |
| current 5 % | 67 | 22.2 % | 23.2 % | 21.3 % | 21.7 % | 22.1 % | 100.6 % |
| current 6 % | 58 | 25.3 % | 25.7 % | 25.0 % | 14.2 % | 25.1 % | 93.6 % |
| current 7 % | 51 | 27.2 % | 27.8 % | 26.8 % | 17.2 % | 27.6 % | 87.2 % |
| current 8 % | 42 | 29.2 % | 29.8 % | 27.8 % | 25.4 % | 29.7 % | 82.0 % |
| current 10 % | 34 | 32.9 % | 33.4 % | 29.7 % | 41.4 % | 31.9 % | 74.1 % |
| current 20 % | 2 | 42.8 % | 44.1 % | 36.7 % | 117.1 % | 40.7 % | 53.0 % |
| current 50 % | 0 | 54.0 % | 54.6 % | 50.9 % | 267.2 % | 51.2 % | 37.7 % |
| charge 10 % | 0 | 95.1 % | 95.3 % | 95.1 % | 88.1 % | 95.1 % | 92.5 % |
| charge 25 % | 6 | 87.7 % | 88.3 % | 87.5 % | 67.1 % | 87.7 % | 81.4 % |
| charge 50 % | 18 | 75.9 % | 76.3 % | 74.2 % | 34.6 % | 74.7 % | 63.0 % |
| charge 75 % | 36 | 62.6 % | 62.9 % | 58.6 % | 108.8 % | 61.2 % | 54.3 % |
| charge 90 % | 16 | 48.6 % | 50.0 % | 45.0 % | 335.1 % | 49.3 % | 38.0 % |
| start charge 10 % | 0 | 203.9 % | 230.3 % | 177.3 % | 636.0 % | 201.4 % | 364.1 % |
| start charge 25 % | 0 | 177.8 % | 200.7 % | 154.8 % | 572.5 % | 175.6 % | 298.4 % |
| start charge 50 % | 0 | 134.3 % | 151.6 % | 117.4 % | 458.9 % | 132.6 % | 189.5 % |
| start charge 75 % | 0 | 90.4 % | 102.7 % | 80.0 % | 319.8 % | 89.8 % | 79.9 % |
| start charge 90 % | 0 | 62.9 % | 72.4 % | 55.7 % | 188.1 % | 62.5 % | 37.6 % |

1 to Z:

| criterion | points past the trend | median, study cells | ebufn_1 | ebufn_8 | einvp_2 | einvn_4 | other table |
|---|---|---|---|---|---|---|---|
| current 1 % | 272 | 412.4 % | 507.4 % | 215.2 % | 46.2 % | 326.7 % | 77.5 % |
| current 2 % | 303 | 204.4 % | 331.8 % | 138.4 % | 22.2 % | 209.4 % | 33.6 % |
| current 3 % | 314 | 132.1 % | 192.6 % | 47.3 % | 8.4 % | 116.4 % | 29.2 % |
| current 4 % | 332 | 98.8 % | 136.6 % | 17.0 % | 2.1 % | 79.1 % | 44.4 % |
| current 5 % | 312 | 77.0 % | 99.8 % | 10.2 % | 7.7 % | 29.1 % | 49.4 % |
| current 6 % | 268 | 48.2 % | 53.5 % | 21.6 % | 10.6 % | 16.3 % | 56.4 % |
| current 7 % | 272 | 26.9 % | 22.7 % | 26.9 % | 13.4 % | 13.0 % | 63.1 % |
| current 8 % | 249 | 32.2 % | 26.0 % | 33.1 % | 15.7 % | 15.3 % | 68.9 % |
| current 10 % | 218 | 51.4 % | 27.0 % | 59.0 % | 19.3 % | 47.0 % | 78.1 % |
| current 20 % | 138 | 105.5 % | 107.3 % | 103.7 % | 29.2 % | 105.9 % | 102.2 % |
| current 50 % | 24 | 192.4 % | 221.3 % | 163.5 % | 42.1 % | 186.7 % | 136.4 % |
| charge 10 % | 0 | 94.8 % | 93.2 % | 96.3 % | 93.8 % | 95.3 % | 94.7 % |
| charge 25 % | 0 | 85.5 % | 81.0 % | 89.6 % | 84.6 % | 86.7 % | 84.7 % |
| charge 50 % | 0 | 76.5 % | 70.3 % | 80.0 % | 69.2 % | 75.4 % | 57.6 % |
| charge 75 % | 0 | 182.2 % | 264.8 % | 99.3 % | 52.7 % | 159.8 % | 33.5 % |
| charge 90 % | 0 | 457.6 % | 606.1 % | 274.8 % | 36.9 % | 404.0 % | 99.1 % |
| start charge 10 % | 0 | 384.4 % | 474.4 % | 294.2 % | 155.2 % | 362.5 % | 212.1 % |
| start charge 25 % | 0 | 349.2 % | 428.0 % | 270.1 % | 135.6 % | 330.2 % | 198.2 % |
| start charge 50 % | 0 | 285.5 % | 344.1 % | 226.7 % | 103.1 % | 271.6 % | 173.1 % |
| start charge 75 % | 0 | 201.3 % | 233.4 % | 169.1 % | 70.8 % | 193.6 % | 139.9 % |
| start charge 90 % | 13 | 95.1 % | 93.8 % | 96.3 % | 49.6 % | 94.9 % | 98.0 % |

The points past the trend fall on the drivers as follows (0 to Z, then 1 to Z, by ebufn_1, ebufn_8, einvp_2 and einvn_4):

| criterion | 0 to Z | 1 to Z |
|---|---|---|
| current 1 % | 29, 0, 108, 7 | 87, 105, 1, 79 |
| current 2 % | 13, 0, 98, 1 | 89, 122, 0, 92 |
| current 3 % | 3, 0, 84, 0 | 95, 103, 0, 116 |
| current 4 % | 1, 0, 68, 0 | 108, 87, 0, 137 |
| current 5 % | 0, 0, 67, 0 | 123, 60, 0, 129 |
| current 6 % | 1, 0, 57, 0 | 126, 51, 0, 91 |
| current 7 % | 0, 0, 51, 0 | 131, 48, 0, 93 |
| current 8 % | 0, 0, 42, 0 | 121, 46, 0, 82 |
| current 10 % | 0, 0, 34, 0 | 104, 37, 0, 77 |
| current 20 % | 0, 0, 2, 0 | 65, 14, 0, 59 |
| current 50 % | 0, 0, 0, 0 | 0, 0, 0, 24 |
| charge 10 % | 0, 0, 0, 0 | 0, 0, 0, 0 |
| charge 25 % | 6, 0, 0, 0 | 0, 0, 0, 0 |
| charge 50 % | 18, 0, 0, 0 | 0, 0, 0, 0 |
| charge 75 % | 34, 0, 0, 2 | 0, 0, 0, 0 |
| charge 90 % | 7, 0, 0, 9 | 0, 0, 0, 0 |
| start charge 10 % | 0, 0, 0, 0 | 0, 0, 0, 0 |
| start charge 25 % | 0, 0, 0, 0 | 0, 0, 0, 0 |
| start charge 50 % | 0, 0, 0, 0 | 0, 0, 0, 0 |
| start charge 75 % | 0, 0, 0, 0 | 0, 0, 0, 0 |
| start charge 90 % | 0, 0, 0, 0 | 8, 0, 0, 5 |

Some of the worst points, from the same report:

| criterion | driver and edge | condition | slew (ns) | value (ps) | departure (ps) | allowed (ps) |
|---|---|---|---|---|---|---|
| current 2 % | ebufn_1 0 to Z | 1.95 V, -25 C | 0.0552 | 42.52 | -1.01 | 0.64 |
| current 5 % | ebufn_1 1 to Z | 1.60 V, -25 C | 0.1093 | 43.41 | -17.30 | 0.65 |
| current 5 % | ebufn_8 1 to Z | 1.60 V, -25 C | 0.0492 | 57.60 | -11.15 | 0.86 |
| current 5 % | einvn_4 1 to Z | 1.60 V, 25 C | 0.1093 | 57.95 | -10.82 | 0.87 |
| current 5 % | einvp_2 0 to Z | 1.70 V, 75 C | 0.0350 | 23.89 | -3.01 | 0.60 |
| current 50 % | einvn_4 1 to Z | 1.60 V, 25 C | 0.0158 | 10.99 | -1.20 | 0.60 |
| charge 50 % | ebufn_1 0 to Z | 1.95 V, -25 C | 1.0659 | 16.73 | 1.87 | 0.60 |
| start charge 90 % | ebufn_1 1 to Z | 1.60 V, -25 C | 0.1093 | 40.19 | -1.63 | 0.60 |

The current shares step on the edge whose release runs through the node between the series devices: 1 to Z of ebufn_1, ebufn_8 and einvn_4, and 0 to Z of einvp_2, whose enable is active high. On the other edge of each driver the shares from 7 % up are continuous, but the choice is made per edge over all four drivers, so einvp_2's steps rule them out on 0 to Z. The charge shares counted from the input's 50 % point are continuous on 1 to Z everywhere and on ebufn_8 and einvp_2 on 0 to Z, while ebufn_1's 0 to Z charge delays bend sharply at slews above 1 ns. The start charge shares are continuous on both edges of every driver up to 75 %, but their delays lie far below the shipped ones (start charge 50 %: -648.3 ps on ebufn_1 0 to Z and -862.6 ps on 1 to Z at 1.5 ns, against 101.9 ps and -58.6 ps shipped). The current is still at its value before the edge while the input ramps towards its threshold, so a charge counted from the edge's start holds a part that grows with the ramp, and the share is met earlier the slower the slew.

The study chooses current 50 % for 0 to Z (54.0 %) and charge 50 % for 1 to Z (76.5 %), the same criteria as before the time step changed, and these stay configured. No continuous candidate comes near the 25 % of the kit-disable gate on either edge. The candidates within it (current 2 % at 6.3 % on 0 to Z, current 7 % at 26.9 % on 1 to Z) step with slew, and the least start charge median is 62.9 % on 0 to Z and 95.1 % on 1 to Z.

Against the study of commit 7b74ccd, which ran with the 20 ps cap, the 1 ps step moved every median by at most 0.5 percentage points (charge 90 % on ebufn_1's 1 to Z, 605.6 % to 606.1 %) and the counts of points past the trend by up to 17 an edge and criterion (current 1 % on 1 to Z, 289 to 272). ebufn_1's 0 to Z at current 2 %, 1.80 V, 100 C and 0.0693 ns now reads 57.53 ps, where the 20 ps cap gave 56.84 ps and a hand-built deck with a 1 ps step 57.64 ps, and it no longer leaves the trend. Its 13 remaining points past the trend depart by 0.75 ps to 1.09 ps at slews of 0.055 ns to 0.069 ns at 1.90 V and 1.95 V, and einvp_2's steps on 0 to Z are unchanged, so these steps do not come from a time step coarser than 1 ps.

The check ran 10,840 runs in 4 testbenches (4 drivers by 271 points by 2 states, 56 of them at the shipped slews), every one new because the step changed. With nothing cached it took 30 min of wall time at `--jobs 5` on this machine, shared with other work, where the 20 ps runs took 9 min 35 s at `--jobs 2`. In proportion it would take about 75 minutes at 2 workers, over the 55 minutes that CI allows on 2 cores, unless its runs come from the cache.

## Models and the write rule

The disable delays are fitted over the whole range like every target, by the same candidates. The figures below come from `guts run --cells CELL --arcs ARC --jobs 5 --build FOLDER` for each of the four drivers, one after the other into one build folder, at commit ab3047e with the 1 ps step, each driver's worst ratio to the write bound read from its `build/report/fit.md`.

| driver | 0 to Z (cell_rise), current 50 % | 1 to Z (cell_fall), charge 50 % |
|---|---|---|
| ebufn_1 | 0.44, written | 2.87, left out |
| ebufn_8 | 0.19, written | 3.76, left out |
| einvn_4 | 0.35, written | 2.63, left out |
| einvp_2 | 0.01, written | 0.15, written |

The ratios moved by at most 0.01 from those at the 20 ps step of commit 7b74ccd. The 1 to Z charge delays are continuous on the sweeps, but their models still miss the write rule on the three drivers that enable with TE_B. On the sweeps of those three drivers their values span 6.8 ps to 383.0 ps (ebufn_8 at 1.60 V and -25 C reaches 383.0 ps at 1.5 ns), and the chosen bases leave test RMS errors of 3.40 ps, 3.12 ps and 2.51 ps.

The same four runs with current 5 % on both edges (`--config` with only `zero_to_z` and `one_to_z` changed) give the figures of the criterion used before, at the same commit and step:

| driver | 0 to Z, current 5 % | 1 to Z, current 5 % |
|---|---|---|
| ebufn_1 | 0.42, written | 4.63, left out |
| ebufn_8 | 0.22, written | 2.81, left out |
| einvn_4 | 0.33, written | 3.39, left out |
| einvp_2 | 2.65, left out | 0.13, written |

## The kit-disable gate

`guts check kit-disable` compares every written disable table of the reference corner with the shipped one at every shipped grid point (a shipped load outside the written index is read at the nearest written load, since the value does not depend on the load) and holds the median relative error over every written disable table to 25 %. Every configured driver must be written with its three_state, and a driver that is missing fails the gate by name. Each driver's median is printed. A table left out under the write rule is named and not judged. The gate fails when no configured driver has a written disable table, and it is N/A only when the configuration has no driver.

| driver | tables compared | points | median, configured criteria | median, current 5 % on both edges |
|---|---|---|---|---|
| ebufn_1 | cell_rise | 49 | 54.76 % | 23.29 % |
| ebufn_8 | cell_rise | 49 | 50.90 % | 21.32 % |
| einvn_4 | cell_rise | 49 | 51.25 % | 22.16 % |
| einvp_2 | cell_rise and cell_fall (current 5 %: cell_fall) | 98 (49) | 82.46 % | 7.68 % |
| all four, the gate | | 245 (196) | 63.69 %, FAIL | 19.79 %, PASS |

The figures come from `guts check kit-disable --build FOLDER` on the two build folders of the section above, at commit ab3047e, the second with the same `--config`. The 1 ps step and the start charge candidates leave the choice where it was, so the gate still fails with the criteria that the continuity rule chooses, at 63.69 % against 63.70 % with the 20 ps step. With current 5 % on both edges it passes, while the criterion study fails on both edges. No configuration passes both today.

## Second simulation

`tests/ngspice.rs` compares one disable run of ebufn_1 through guts's testbench and measurement with a hand-built deck measured by ngspice's own `meas`, at 1.80 V, 25 C and a slew of 0.2823 ns, within 1 % or 0.5 ps. A second test measures charge 50 % over a window of 2.5 ns with ngspice's `integ` on the same hand-built deck, counted once from the input's 50 % point and once from the start of its edge. At commit ab3047e (`cargo test --release --test ngspice -- --nocapture disable_delays_agree charge_criterion_agrees`) they gave:

| criterion | 0 to Z, guts (ps) | 0 to Z, ngspice (ps) | 1 to Z, guts (ps) | 1 to Z, ngspice (ps) |
|---|---|---|---|---|
| current 5 % | 61.52 | 61.52 | 34.62 | 34.63 |
| charge 50 % | 17.63 | 17.63 | 61.90 | 61.90 |
| start charge 50 % | -101.73 | -101.73 | -154.34 | -154.34 |

The two edges differ by far more than the bound, so a swap of the edges or a factor of 2 fails either test. `guts check tables` measures a charge criterion the same way, with `let` and `integ` statements between its `meas` statements, from the origin of the criterion. On the build folder of the configured criteria at commit ab3047e (`guts check tables --jobs 5 --build FOLDER`) it passed, with 28 disable values among the 364 compared, the worst at 0.210 times the bound (einvn_4 0 to Z) and einvp_2's written 1 to Z charge table within 0.079 times.
