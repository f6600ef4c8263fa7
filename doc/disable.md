# Disable arcs

A three_state_disable arc gives the time from the enable input's edge until the driver has let go of its output. The shipped header names no criterion for that moment, so guts measures it with a criterion of its own and chooses the criterion against the shipped disable tables.

## Testbench and criterion

`decks/disable.sp` holds Z at the output threshold (50 % of the supply) with an ideal source, `v_hold`, so the load plays no part, as in the shipped tables, whose rows are flat along index_2. Each run starts from the operating point of a driver that is on, with its data inputs at one state, and the enable input then turns it off with the header's driver waveform. The disable delay is the time from the enable input at 50 % of the supply until the current in `v_hold` has first fallen to the configured share of its value before the edge. Values turn negative where the current falls before the input's 50 % point, as the shipped 1 to Z values do at slow slews.

| setting | value | where |
|---|---|---|
| held level | the output threshold of the header (50 %) | `decks/disable.sp`, `src/simulate/deck.rs` |
| criterion | 5 % of the current before the edge | `[disable] fraction` in `config/default.toml` |
| edges | 0 to Z from a state that drives Z low, 1 to Z from one that drives it high, each its own run | `src/plan/arcs.rs` |
| side states | every data state, the latest release of each edge kept | `src/measure.rs` |

A run fails when the current before the edge is under 1 µA, when it moves by more than 1 % between the middle of the lead-in and the edge, or when it has not fallen to the criterion by the end of the window. The last two are repeated with the times doubled, at most three times.

## Which edge each table holds

In the written group, cell_rise holds the 0 to Z delay and cell_fall the 1 to Z delay. OpenSTA's Liberty reader builds the disable arcs that way (`LibertyBuilder::makeTristateDisableArcs` gives the rise model to the 0 to Z transition and the fall model to 1 to Z), and the shipped groups agree with it. In ebufn_1 the enable pin TE_B drives the gate of the pull-up's series PMOS directly, while the pull-down's series NMOS is driven through an inverter. The pull-up therefore starts to turn off while TE_B is still low, and the shipped cell_fall is the table that turns negative at slow slews (-58.6 ps at 1.5 ns). The study below compares both readings, and the swapped one is worse for every candidate. The rise_transition and fall_transition of the group are scalar zero, as in the shipped groups, because a released output has no slew.

## Choice of the criterion

`guts check disable-criterion` runs the disable testbench of ebufn_1 and ebufn_8 (the kit's netlists) at the seven shipped slews, 1.80 V and 25 C, with every candidate share in the same runs. It takes the median relative error against every entry of both shipped disable tables of both cells, and fails unless the configured share has the least median. The figures below come from that command at commit 4e24e2c, and CI runs it on every landing.

| criterion | median, both cells | ebufn_1 | ebufn_8 | median with the edges swapped |
|---|---|---|---|---|
| 1 % | 78.3 % | 143.0 % | 70.1 % | 116.9 % |
| 2 % | 54.9 % | 101.3 % | 39.5 % | 58.9 % |
| 5 % | 23.8 % | 60.0 % | 18.4 % | 58.7 % |
| 10 % | 37.6 % | 32.9 % | 38.3 % | 76.5 % |
| 20 % | 52.9 % | 52.9 % | 51.9 % | 86.1 % |
| 50 % | 77.2 % | 79.3 % | 72.5 % | 106.2 % |

The same command runs einvp_2 and einvn_4 beside the study and prints their medians apart, because the choice never saw them. At 5 % einvp_2 gives 8.7 % and einvn_4 25.8 % (run at commit 32cfa6f plus the report cells, the figures of every candidate in its `build/report/disable_criterion.md`).

5 % has the least median over both cells and is configured. It meets the 25 % bound over both cells, but not on ebufn_1 alone (60.0 %), whose 0 to Z delays fall with slew (28.8 ps at 0.01 ns to 16.6 ps at 1.5 ns) where the shipped ones rise (35.6 ps to 101.9 ps). No single share fits both cells' shapes, and the shares between the candidates were not tried.

## Models and the write rule

The disable delays are fitted over the whole range like every target, by the same candidates, and the value fit weighted by its bound takes the values that cross zero. Because the held output makes them independent of the load, the candidates also include mixed bases without load terms. The write rule is applied to each output edge. The 0 to Z delays meet it (0.42 times the bound for ebufn_1, 0.23 for ebufn_8) and are written as cell_rise with a scalar zero rise_transition. The 1 to Z delays do not (4.65 and 2.84 times), so cell_fall and fall_transition are left out of both groups, and both edges stand on the open list with their errors. These figures come from `guts run --jobs 8` at commit 7698637, whose models are committed.

The reason was measured. At 5 % the 1 to Z delay steps with slew, because the current falls fast while the series PMOS turns off and then slowly while the node between the two PMOS discharges through the output device, and 5 % lies near the knee between the two parts. Where the knee's level passes 5 % the crossing jumps from the slow tail to the fast part:

| cell | condition | slew (ns) | 1 to Z delay (ps) | source |
|---|---|---|---|---|
| ebufn_1 | 1.80 V, 25 C | 0.15 | 53.3 | hand-built deck, 1 ps step |
| ebufn_1 | 1.80 V, 25 C | 0.17 | 39.9 | hand-built deck, 1 ps step |
| ebufn_8 | 1.60 V, -25 C | 0.0399 | 67.5 | sample of `guts run` |
| ebufn_8 | 1.60 V, -25 C | 0.0488 | 57.6 | sample of `guts run` |

A smooth basis cannot follow a step of 10 ps to 13 ps within 1.2 ps. Taking the last crossing of 5 % instead of the first gave the same values at the sample points, so the current does not dip through 5 % and back there.

## The kit-disable gate

`guts check kit-disable` compares every written disable table of the reference corner with the shipped one at every shipped grid point (a shipped load outside the written index is read at the nearest written load, since the value does not depend on the load) and holds the median relative error over every written disable table to 25 %. Every configured driver must be written with its three_state, and a driver that is missing fails the gate by name. Each driver's median is printed. A table left out under the write rule is named and not judged. The gate fails when no configured driver has a written disable table, and it is N/A only when the configuration has no driver. On the committed models it compared one table of each of the four drivers:

| driver | table compared | points | median error |
|---|---|---|---|
| ebufn_1 | cell_rise (0 to Z) | 49 | 23.29 % |
| ebufn_8 | cell_rise (0 to Z) | 49 | 21.32 % |
| einvp_2 | cell_fall (1 to Z) | 49 | 7.66 % |
| einvn_4 | cell_rise (0 to Z) | 49 | 22.16 % |
| all four, the gate | | 196 | 19.79 % |

The figures come from `guts check kit-disable` on the models of the six cells committed at commit 1030c1e. On einvp_2 the 0 to Z edge misses the write rule (2.65 times) and its 1 to Z edge is written, the other way round from the three drivers that buffer or invert with TE_B.

The 1 to Z delays are not judged while they are left out. The direct-run medians of the study above, which take both edges, are 60.0 % for ebufn_1 and 18.4 % for ebufn_8.

## Second simulation

`tests/ngspice.rs` compares one disable run of ebufn_1 through guts's testbench and measurement with a hand-built deck measured by ngspice's own `meas`, at 1.80 V, 25 C and a slew of 0.2823 ns, within 1 % or 0.5 ps. In its last run it gave 61.52 ps against 61.52 ps (0 to Z) and 34.62 ps against 34.63 ps (1 to Z). The two edges differ by far more than the bound, so a swap of the edges or a factor of 2 fails the test.
