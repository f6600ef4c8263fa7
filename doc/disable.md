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
| criterion of each edge | 0 to Z: current 4 %, 1 to Z: charge 50 % | `[disable] zero_to_z` and `one_to_z` in `config/default.toml` |
| charge window | 2.5 ns, for both origins | `[disable] charge_window_ns` |
| time step | at most 10 ps | `DISABLE_MAX_STEP` in `src/simulate/deck.rs` |
| edges | 0 to Z from a state that drives Z low, 1 to Z from one that drives it high, each its own run | `src/plan/arcs.rs` |
| side states | every data state, the latest release of each edge kept | `src/measure.rs` |

The charge window outlasts the slowest input ramp, which passes its 50 % point 1.25 ns before it ends at a slew of 1.5 ns. An earlier run of `guts check disable-criterion` with `charge_window_ns = 1.0`, on the measurement code of commit 7b74ccd before it was committed, ended the window while the input still moved, and every charge criterion stepped at slews above 1.2 ns (ebufn_1 1 to Z at charge 50 %, 1.60 V and -25 C: 161.3 ps at 1.066 ns, 140.7 ps at 1.194 ns, 169.5 ps at 1.339 ns). Counted from the start of the edge, the same window ends just as the slowest ramp ends, and the start charge shares up to 75 % are continuous on every sweep.

A run fails when the current before the edge is under 1 µA, when it moves by more than 1 % between the middle of the lead-in and the edge, when it has not fallen to a current share by the end of the run, when the end of the charge window has not settled, or when the charge flows the wrong way. A run whose current moves before the edge or falls too late is repeated with the times doubled, at most three times. An unsettled charge window is not repeated, because its length is fixed.

## Time step

The disable runs take a time step of at most 10 ps, where the data arcs take 20 ps. The step of a disable run must be no coarser than one whose delays agree with a 1 ps step within 0.2 % or 0.08 ps, whichever is larger. These are 1/25 of the use bound of 5 % or 2 ps. The absolute part is needed because the 1 to Z delays cross zero at slow slews, where a relative limit alone would ask for an agreement that no step can give.

A share of a few percent of the current is met where the current falls slowly, so a small error in the current moves the crossing far. The step was chosen by running the disable testbench at the points below with the time step capped at 20, 10, 5, 2 and 1 ps, both data states a point and 13 criteria a run (current 1, 2, 3, 5, 7, 10 and 50 %, charge and start charge 10, 50 and 90 %).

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

These figures come from the survey test `disable_step_survey` in `tests/ngspice.rs` (`cargo test --release --test ngspice disable_step_survey -- --ignored --nocapture`) on the code of commit ab3047e before it was committed. The worker times were taken with one worker while the criterion study ran on five others, so they are slower than on an idle machine.

The survey was run again at commit edaf865 (the same command), which adds to each cap the worst error of each group against the rule, as a ratio of the allowed error, with its difference and place. The delays repeat those above to the last digit shown. The worker times were taken on a quieter machine, so they are lower than those above, but the 1 ps step again costs 6.0 times the 10 ps step.

| cap (ps) | worker time a run (s) | current 1 % and 2 % | current 3 % to 50 % | charge | start charge |
|---|---|---|---|---|---|
| 20 | 0.037 | 6.47 (-1.167 ps, ebufn_1 0 to Z, current 1 %) | 0.32 (-0.048 ps, ebufn_1 0 to Z, current 50 %) | 1.71 (-0.223 ps, einvp_2 0 to Z, charge 50 %) | 0.71 (-0.087 ps, ebufn_1 0 to Z, start charge 90 %) |
| 10 | 0.051 | 6.22 (-0.715 ps, ebufn_1 0 to Z, current 2 %) | 0.30 (-0.035 ps, ebufn_8 1 to Z, current 5 %) | 0.96 (-0.831 ps, ebufn_8 1 to Z, charge 90 %) | 0.70 (-0.056 ps, ebufn_1 1 to Z, start charge 90 %) |
| 5 | 0.077 | 6.56 (-0.755 ps, ebufn_1 0 to Z, current 2 %) | 0.27 (-0.032 ps, ebufn_8 1 to Z, current 5 %) | 0.26 (-0.294 ps, ebufn_1 1 to Z, charge 90 %) | 0.39 (-0.031 ps, ebufn_1 1 to Z, start charge 90 %) |
| 2 | 0.164 | 5.29 (-0.608 ps, ebufn_1 0 to Z, current 2 %) | 0.18 (-0.020 ps, ebufn_8 1 to Z, current 5 %) | 0.22 (-0.018 ps, ebufn_1 0 to Z, charge 50 %) | 0.11 (-0.009 ps, ebufn_1 1 to Z, start charge 90 %) |
| 1 | 0.308 | reference | | | |

The charge criteria at 10 ps come closest to the rule, at 0.96 of it (charge 90 % on ebufn_8's 1 to Z, 0.83 ps on a delay of about 433 ps), and the 20 ps cap misses it (charge 50 % on einvp_2's 0 to Z, 0.22 ps on about 65 ps).

A 10 ps cap meets the rule for every current share from 3 % up and for the charge criteria of both origins, at 0.142 s a run against 0.818 s at 1 ps. The shares of 1 % and 2 % miss it at every cap above 1 ps (1.06 % to 1.31 %, up to 1.17 ps), at ebufn_1's 0 to Z at 1.80 V, 100 C and 0.0693 ns (2 %) and at 1.60 V, -25 C and 0.1093 ns (1 %). They are therefore no longer candidates. They cannot be measured within the rule at a cap that CI can afford, because the 1 ps step costs 5.8 times the worker time of the 10 ps step. In the study at the 1 ps step (commit ab3047e) they were not continuous on ebufn_1's 0 to Z either, with 29 points past the trend at 1 % and 13 at 2 %.

`disable_runs_take_the_ten_picosecond_step` in `tests/ngspice.rs` pins the cap. The survey itself became the test `disable_runs_at_the_ten_picosecond_cap_meet_the_step_rule`, which runs on every `cargo test`: it runs the same 14 disable runs at the 10 ps cap and at 1 ps, fails when a kept group of candidates misses the rule, and fails when the 1 % and 2 % shares meet it, since their reason to be left out would then be gone. It takes about a minute on one worker. The testbench of `guts check tables` (`decks/check_disable.sp`) runs with a 1 ps cap (`MAX_STEP` in `src/check/tables.rs`) and is unchanged, so it measures the written tables against the reference step.

## Which edge each table holds

In the written group, cell_rise holds the 0 to Z delay and cell_fall the 1 to Z delay. OpenSTA's Liberty reader builds the disable arcs that way (`LibertyBuilder::makeTristateDisableArcs` gives the rise model to the 0 to Z transition and the fall model to 1 to Z), and the shipped groups agree with it. In ebufn_1 the enable pin TE_B drives the gate of the pull-up's series PMOS directly, while the pull-down's series NMOS is driven through an inverter. The pull-up therefore starts to turn off while TE_B is still low, and the shipped cell_fall is the table that turns negative at slow slews (-58.6 ps at 1.5 ns). The study below also reads each edge against the other table. For the candidates with the least medians (current 3 % on 0 to Z, current 7 % on 1 to Z) and for current 4 %, which is chosen on 0 to Z, the other table is far worse (119.0 %, 63.1 % and 108.6 %). Only for charge 50 %, chosen on 1 to Z, is it better (57.6 % against 76.5 %), so that criterion agrees poorly with the shipped cell_fall either way. The rise_transition and fall_transition of the group are scalar zero, as in the shipped groups, because a released output has no slew.

## Choice of the criteria

`guts check disable-criterion` runs the disable testbench of the four drivers (`study_cells` and `report_cells`) with every candidate in the same runs, at two sets of points:

| points | conditions | slews | use |
|---|---|---|---|
| shipped | 1.80 V and 25 C | the seven shipped slews | the median relative error against every entry of the shipped table of the edge |
| sweep | the 30 sample conditions (`[sample]` supplies by temperatures) | 45 slews from 0.01 ns to 1.5 ns, 20 a decade (`sweep_per_decade`) | the continuity test |

A point of a sweep leaves the trend when its step less the mean of the two steps beside it exceeds half the write bound (`continuity_share` of `[fit] write_relative` and `write_absolute_ns`), that is 1.5 % of the point's value or 0.6 ps, whichever is larger. A step is judged when a step lies on each side of it, and a step of J shows as J at its point and as J/2 of the other sign at its two neighbours.

Each edge chooses on its own among the candidates that are continuous on the sweeps of the study cells (ebufn_1 and ebufn_8), the cells whose shipped tables the median is judged against, and takes the one with the least median over those cells. The check fails unless that is the configured criterion of the edge. The sweeps of the report cells (einvp_2 and einvn_4) are run as well, and every driver's points past the trend are printed for each candidate and edge, but they have no say in the choice.

The check also holds the written tables to the continuity test. For every driver and edge whose disable table is written, the configured criterion of that edge must stay on the trend of that driver's own sweeps, otherwise the check fails and names the driver, the edge, the criterion and the worst point. Whether a table is written is read from the driver's models, wherever `guts delay` and `guts check kit-disable` read them (`build/models` of the build folder, otherwise the committed `models/`), by the write rule of the Liberty writer. A driver without models fails the check. A driver whose edge steps at its criterion may therefore be configured, but its table of that edge must be left out under the write rule.

The check prints each candidate's medians per edge and per driver, the worst point of each driver where a candidate leaves the trend, the written state of each driver's edges, and a note for each driver whose median at the configured criterion is over 25 %. The report goes to `build/report/disable_criterion.md`, every point past the trend to `build/report/disable_continuity.csv` and every sweep value to `build/report/disable_sweeps.csv`.

The current shares are 3 % to 8 % in steps of 1 %, 10 %, 20 % and 50 %. The charge shares are 10 %, 25 %, 50 %, 75 % and 90 %, for each origin of the charge. They span the charge from its first part, which follows the fast turn-off of the series device, to its last, which the slow discharge of the node between the series devices dominates, and stop short of 100 %, where the crossing would follow the noise of the settled current. The start charge shares were added because the shipped 1 to Z values turn negative at slow slews, which a charge counted from the input's 50 % point can never do.

The figures below come from `guts check disable-criterion --jobs 6` at commit edaf865, with every run simulated anew at the 10 ps step. Medians are against the shipped table of the edge (cell_rise for 0 to Z, cell_fall for 1 to Z), einvp_2 and einvn_4 are reported only, and the last column reads the study cells against the other table.

0 to Z:

| criterion | points past the trend, study cells | all four drivers | median, study cells | ebufn_1 | ebufn_8 | einvp_2 | einvn_4 | other table |
|---|---|---|---|---|---|---|---|---|
| current 3 % | 4 | 88 | 11.9 % | 16.2 % | 11.2 % | 82.1 % | 12.4 % | 119.0 % |
| current 4 % | 0 | 68 | 17.8 % | 20.2 % | 16.9 % | 36.4 % | 18.4 % | 108.6 % |
| current 5 % | 0 | 67 | 22.2 % | 23.2 % | 21.3 % | 21.7 % | 22.1 % | 100.6 % |
| current 6 % | 0 | 55 | 25.3 % | 25.7 % | 25.0 % | 14.2 % | 25.1 % | 93.6 % |
| current 7 % | 0 | 51 | 27.2 % | 27.8 % | 26.8 % | 17.2 % | 27.6 % | 87.2 % |
| current 8 % | 0 | 42 | 29.2 % | 29.8 % | 27.8 % | 25.3 % | 29.7 % | 82.0 % |
| current 10 % | 0 | 34 | 32.9 % | 33.4 % | 29.7 % | 41.4 % | 31.9 % | 74.1 % |
| current 20 % | 0 | 2 | 42.8 % | 44.1 % | 36.7 % | 117.0 % | 40.7 % | 53.0 % |
| current 50 % | 0 | 0 | 54.0 % | 54.6 % | 50.9 % | 267.2 % | 51.2 % | 37.7 % |
| charge 10 % | 0 | 0 | 95.1 % | 95.3 % | 95.1 % | 88.1 % | 95.1 % | 92.5 % |
| charge 25 % | 6 | 6 | 87.7 % | 88.3 % | 87.5 % | 67.1 % | 87.7 % | 81.4 % |
| charge 50 % | 18 | 18 | 75.9 % | 76.3 % | 74.2 % | 34.7 % | 74.7 % | 63.0 % |
| charge 75 % | 35 | 37 | 62.6 % | 62.9 % | 58.6 % | 108.6 % | 61.2 % | 54.3 % |
| charge 90 % | 7 | 18 | 48.6 % | 50.0 % | 45.0 % | 334.9 % | 49.3 % | 38.0 % |
| start charge 10 % | 0 | 0 | 203.9 % | 230.3 % | 177.3 % | 636.0 % | 201.4 % | 364.1 % |
| start charge 25 % | 0 | 0 | 177.9 % | 200.7 % | 154.8 % | 572.5 % | 175.6 % | 298.5 % |
| start charge 50 % | 0 | 0 | 134.3 % | 151.6 % | 117.4 % | 458.9 % | 132.7 % | 189.5 % |
| start charge 75 % | 0 | 0 | 90.4 % | 102.7 % | 80.0 % | 319.7 % | 89.8 % | 80.0 % |
| start charge 90 % | 0 | 0 | 62.9 % | 72.4 % | 55.7 % | 187.9 % | 62.5 % | 37.6 % |

1 to Z:

| criterion | points past the trend, study cells | all four drivers | median, study cells | ebufn_1 | ebufn_8 | einvp_2 | einvn_4 | other table |
|---|---|---|---|---|---|---|---|---|
| current 3 % | 206 | 323 | 132.0 % | 192.5 % | 47.2 % | 8.4 % | 116.4 % | 29.2 % |
| current 4 % | 201 | 340 | 98.7 % | 136.6 % | 16.9 % | 2.1 % | 79.1 % | 44.4 % |
| current 5 % | 187 | 319 | 76.9 % | 99.8 % | 10.2 % | 7.7 % | 29.1 % | 49.5 % |
| current 6 % | 176 | 267 | 48.1 % | 53.5 % | 21.6 % | 10.6 % | 16.3 % | 56.4 % |
| current 7 % | 182 | 275 | 26.9 % | 22.7 % | 26.9 % | 13.4 % | 13.0 % | 63.1 % |
| current 8 % | 177 | 259 | 32.2 % | 26.0 % | 33.2 % | 15.7 % | 15.3 % | 68.9 % |
| current 10 % | 149 | 226 | 51.4 % | 27.0 % | 59.0 % | 19.3 % | 47.0 % | 78.1 % |
| current 20 % | 83 | 144 | 105.4 % | 107.2 % | 103.6 % | 29.2 % | 105.9 % | 102.1 % |
| current 50 % | 0 | 24 | 192.4 % | 221.2 % | 163.5 % | 42.1 % | 186.6 % | 136.4 % |
| charge 10 % | 0 | 0 | 94.8 % | 93.2 % | 96.3 % | 93.8 % | 95.3 % | 94.7 % |
| charge 25 % | 0 | 0 | 85.5 % | 81.0 % | 89.6 % | 84.6 % | 86.7 % | 84.7 % |
| charge 50 % | 0 | 0 | 76.5 % | 70.2 % | 80.0 % | 69.2 % | 75.4 % | 57.6 % |
| charge 75 % | 0 | 0 | 182.2 % | 264.9 % | 99.2 % | 52.7 % | 159.7 % | 33.5 % |
| charge 90 % | 0 | 0 | 457.6 % | 606.2 % | 274.6 % | 36.9 % | 403.7 % | 99.1 % |
| start charge 10 % | 0 | 0 | 384.4 % | 474.4 % | 294.2 % | 155.2 % | 362.5 % | 212.1 % |
| start charge 25 % | 0 | 0 | 349.2 % | 428.0 % | 270.1 % | 135.6 % | 330.2 % | 198.2 % |
| start charge 50 % | 0 | 0 | 285.5 % | 344.1 % | 226.7 % | 103.1 % | 271.5 % | 173.1 % |
| start charge 75 % | 0 | 0 | 201.2 % | 233.4 % | 169.0 % | 70.8 % | 193.5 % | 139.9 % |
| start charge 90 % | 8 | 13 | 95.0 % | 93.8 % | 96.3 % | 49.6 % | 94.9 % | 98.0 % |

The points past the trend fall on the drivers as follows (0 to Z, then 1 to Z, by ebufn_1, ebufn_8, einvp_2 and einvn_4):

| criterion | 0 to Z | 1 to Z |
|---|---|---|
| current 3 % | 4, 0, 84, 0 | 103, 103, 0, 117 |
| current 4 % | 0, 0, 68, 0 | 113, 88, 1, 138 |
| current 5 % | 0, 0, 67, 0 | 123, 64, 2, 130 |
| current 6 % | 0, 0, 55, 0 | 126, 50, 0, 91 |
| current 7 % | 0, 0, 51, 0 | 134, 48, 0, 93 |
| current 8 % | 0, 0, 42, 0 | 121, 56, 0, 82 |
| current 10 % | 0, 0, 34, 0 | 104, 45, 0, 77 |
| current 20 % | 0, 0, 2, 0 | 65, 18, 0, 61 |
| current 50 % | 0, 0, 0, 0 | 0, 0, 0, 24 |
| charge 10 % | 0, 0, 0, 0 | 0, 0, 0, 0 |
| charge 25 % | 6, 0, 0, 0 | 0, 0, 0, 0 |
| charge 50 % | 18, 0, 0, 0 | 0, 0, 0, 0 |
| charge 75 % | 35, 0, 0, 2 | 0, 0, 0, 0 |
| charge 90 % | 7, 0, 2, 9 | 0, 0, 0, 0 |
| start charge 10 % | 0, 0, 0, 0 | 0, 0, 0, 0 |
| start charge 25 % | 0, 0, 0, 0 | 0, 0, 0, 0 |
| start charge 50 % | 0, 0, 0, 0 | 0, 0, 0, 0 |
| start charge 75 % | 0, 0, 0, 0 | 0, 0, 0, 0 |
| start charge 90 % | 0, 0, 0, 0 | 8, 0, 0, 5 |

Some of the worst points, from the same report:

| criterion | driver and edge | condition | slew (ns) | value (ps) | departure (ps) | allowed (ps) |
|---|---|---|---|---|---|---|
| current 3 % | ebufn_1 0 to Z | 1.80 V, 0 C | 0.0552 | 45.58 | -0.90 | 0.68 |
| current 4 % | einvp_2 0 to Z | 1.60 V, 0 C | 0.0392 | 26.21 | -4.39 | 0.60 |
| current 4 % | einvp_2 1 to Z | 1.70 V, 100 C | 0.2164 | 179.92 | 2.80 | 2.70 |
| current 5 % | ebufn_1 1 to Z | 1.60 V, -25 C | 0.1093 | 43.40 | -17.31 | 0.65 |
| current 5 % | ebufn_8 1 to Z | 1.60 V, -25 C | 0.0492 | 57.57 | -11.18 | 0.86 |
| current 5 % | einvn_4 1 to Z | 1.60 V, 25 C | 0.1093 | 57.94 | -10.83 | 0.87 |
| current 50 % | einvn_4 1 to Z | 1.60 V, 25 C | 0.0158 | 10.99 | -1.20 | 0.60 |
| charge 50 % | ebufn_1 0 to Z | 1.95 V, -25 C | 1.0659 | 16.71 | 1.87 | 0.60 |
| start charge 90 % | ebufn_1 1 to Z | 1.60 V, -25 C | 0.1093 | 40.13 | -1.66 | 0.60 |

The current shares step on the edge whose release runs through the node between the series devices: 1 to Z of ebufn_1, ebufn_8 and einvn_4, and 0 to Z of einvp_2, whose enable is active high. On the other edge of each driver the shares from 4 % up are continuous, apart from a few points of einvp_2's 1 to Z at 4 % and 5 %, whose delays near 200 ps leave the trend by at most 1.4 times the limit. The charge shares counted from the input's 50 % point are continuous on 1 to Z everywhere. On 0 to Z ebufn_1's charge delays bend sharply at slews above 1 ns, and einvn_4's (75 % and 90 %) and einvp_2's (90 %) leave the trend at a few points. The start charge shares are continuous on both edges of every driver up to 75 %, but their delays lie far below the shipped ones (start charge 50 %: -648.4 ps on ebufn_1 0 to Z and -862.6 ps on 1 to Z at 1.5 ns, against 101.9 ps and -58.6 ps shipped). The current is still at its value before the edge while the input ramps towards its threshold, so a charge counted from the edge's start holds a part that grows with the ramp, and the share is met earlier the slower the slew.

On 0 to Z the study chooses current 4 % (17.8 %). Current 3 % has a lower median (11.9 %) but leaves the trend at 4 points of ebufn_1 (1.80 V to 1.95 V at slews of 0.049 ns and 0.055 ns, by up to 0.90 ps). Current 4 % steps at 68 points of einvp_2's 0 to Z, which is a report cell, so that table must be left out of einvp_2 under the written-edge rule. On 1 to Z every current share up to 20 % steps on the study cells, and current 50 % (192.4 %) is continuous on them while it steps on einvn_4. The least median of the continuous candidates is charge 50 % (76.5 %), which stays configured. Only the 0 to Z criterion meets the 25 % of the kit-disable gate on the study cells (20.2 % on ebufn_1 and 16.9 % on ebufn_8).

Against the study at the 1 ps step of commit ab3047e, the 10 ps step moved every median by at most 0.3 percentage points (charge 90 % on einvn_4's 1 to Z, 404.0 % to 403.7 %) and the counts of points past the trend by up to 10 an edge and criterion (current 8 % on 1 to Z, 249 to 259). A first run at the 10 ps step, made while commit edaf865 was written and before its choice rule was in, judged continuity on all four drivers and still chose current 50 % and charge 50 %, with the same medians and counts. The new 0 to Z criterion therefore comes from the rule and not from the step.

The check ran 10,840 runs in 4 testbenches (4 drivers by 271 points by 2 states, 56 of them at the shipped slews), every one new because the step and the testbench changed. With nothing cached it took 4 min 28 s of wall time at `--jobs 6` on this machine, shared with other work, against 30 min at `--jobs 5` at the 1 ps step. In proportion it would take about 13 minutes at 2 workers.

## Models and the write rule

The disable delays are fitted over the whole range like every target, by the same candidates. The figures below come from `guts run --cells CELL --arcs ARC --jobs 6 --build build/final` for each of the four drivers, one after the other into one build folder, at commit edaf865 with the 10 ps step, each driver's worst ratio to the write bound read from its `build/report/fit.md`.

| driver | 0 to Z (cell_rise), current 4 % | 1 to Z (cell_fall), charge 50 % |
|---|---|---|
| ebufn_1 | 0.46, written | 2.85, left out |
| ebufn_8 | 0.18, written | 3.76, left out |
| einvn_4 | 0.42, written | 2.63, left out |
| einvp_2 | 2.39, left out | 0.15, written |

einvp_2's 0 to Z steps at current 4 % on 68 points of its sweeps, and its model misses the write rule, so the table is left out, as the written-edge rule of `guts check disable-criterion` requires. The 1 to Z charge delays are continuous on the sweeps, but their models still miss the write rule on the three drivers that enable with TE_B. On the sweeps of those three drivers their values span 6.8 ps to 383.1 ps (ebufn_8 at 1.60 V and -25 C reaches 383.1 ps at 1.5 ns), and the chosen bases leave test RMS errors of 3.40 ps, 3.12 ps and 2.51 ps. The charge 50 % ratios moved by at most 0.02 from those at the 1 ps step of commit ab3047e (ebufn_1, 2.87 to 2.85).

The runs took 29 s to 55 s of wall time a driver, 1,448 runs each.

## The kit-disable gate

`guts check kit-disable` compares every written disable table of the reference corner with the shipped one at every shipped grid point (a shipped load outside the written index is read at the nearest written load, since the value does not depend on the load) and holds the median relative error over every written disable table to 25 %. Every configured driver must be written with its three_state, and a driver that is missing fails the gate by name. Each driver's median is printed. A table left out under the write rule is named and not judged. The gate fails when no configured driver has a written disable table, and it is N/A only when the configuration has no driver.

| driver | table compared | points | median |
|---|---|---|---|
| ebufn_1 | cell_rise (current 4 %) | 49 | 20.32 % |
| ebufn_8 | cell_rise (current 4 %) | 49 | 16.98 % |
| einvn_4 | cell_rise (current 4 %) | 49 | 18.49 % |
| einvp_2 | cell_fall (charge 50 %) | 49 | 69.22 % |
| all four, the gate | | 196 | 21.35 %, PASS |

The figures come from `guts check kit-disable --build build/final` on the build folder of the section above, at commit edaf865. With the configured criteria the gate passes, where it failed at 63.69 % with current 50 % on 0 to Z at the 1 ps step of commit ab3047e. einvp_2's written 1 to Z table is far from the shipped one, and it passes only because the other three drivers' 0 to Z tables hold the pooled median down.

## Second simulation

`tests/ngspice.rs` compares one disable run of ebufn_1 through guts's testbench and measurement with a hand-built deck measured by ngspice's own `meas`, at 1.80 V, 25 C and a slew of 0.2823 ns, within 1 % or 0.5 ps. A second test measures charge 50 % over a window of 2.5 ns with ngspice's `integ` on the same hand-built deck, counted once from the input's 50 % point and once from the start of its edge. The hand-built deck takes a 1 ps step, so both tests also hold guts's 10 ps step to the reference step. At commit ba20db0 (`cargo test --release -- --nocapture`, where they run as `disable_delays_agree_with_a_hand_built_deck` and `charge_criterion_agrees_with_ngspice_integ`) they gave:

| criterion | 0 to Z, guts (ps) | 0 to Z, ngspice (ps) | 1 to Z, guts (ps) | 1 to Z, ngspice (ps) |
|---|---|---|---|---|
| current 5 % | 61.52 | 61.52 | 34.62 | 34.63 |
| charge 50 % | 17.63 | 17.63 | 61.89 | 61.90 |
| start charge 50 % | -101.74 | -101.73 | -154.34 | -154.34 |

The two edges differ by far more than the bound, so a swap of the edges or a factor of 2 fails either test. `guts check tables` measures a charge criterion the same way, with `let` and `integ` statements between its `meas` statements, from the origin of the criterion, and with a 1 ps step. On `build/final` at commit edaf865 (`guts check tables --jobs 6 --build build/final`) it passed, with 16 disable values among the 352 compared, the worst at 0.155 times the bound (ebufn_1 0 to Z at the sharpest bend of its table) and einvp_2's written 1 to Z charge table within 0.082 times.
