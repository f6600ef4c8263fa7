# Fitting

guts fits one regression model to each delay and each slew of each arc: the rise and fall delay and the rise and fall slew, four targets an arc. The inputs are the supply, the temperature and the logarithms of the raw input slew and external load, each normalised to [0, 1] with the minimum and maximum of the fitting data. The bounds are stored in the model file, and the query path applies them and refuses a point outside them.

As in "Fast and Low-Error Prediction of Logic Gate Cell Characterization" (section II), the data of a target are split 50/25/25 into training, validation and test sets by a fixed seed. The candidate bases are judged by 10-fold cross-validation over the training and validation sets together, the chosen one is fitted again on both sets with nalgebra's QR decomposition, and the test set is kept for judging. A candidate with more terms than half the rows of a fold's training part is refused, and so is a design whose singular values show a dependency between its terms.

## Candidates

| family | terms | target |
|---|---|---|
| polynomial | all monomials of total degree 1 to 4 in the four normalised inputs | the logarithm of the value, or of the delay plus half the input ramp where a delay is not positive |
| separable | degree 3 to 6 in (ln slew, ln load) times degree 1 or 2 in (supply, temperature) | as above |
| hat | bilinear hat functions on the shipped index grid in (ln slew, ln load), times degree 0 or 1 in (supply, temperature) | as above |
| mixed | Chebyshev polynomials of total degree 3 to 5 in the four inputs, plus the raw load and the raw slew (each over its largest value) times polynomials of degree 2 to 4 | the value itself, each row weighted by the inverse of its bound, max(3 % of the value, 1.2 ps) |
| mixed, slew group by condition | as mixed, but the raw slew multiplies products of degree 2 or 3 in (ln slew, ln load) and degree 3 or 4 in (supply, temperature), five candidates of 165 to 255 terms | as mixed |
| mixed, split at a slew knot | as mixed of degree (4, 3, 3) or (4, 4, 4), plus the raw slew beyond one inner value of the shipped slew index (zero below it, over the largest slew) times polynomials of degree 2 or 3, fifteen candidates of 155 to 245 terms | as mixed |
| square (`fit.square_slews`, slews only) | as mixed of degree (4, 3, 3) or (4, 4, 4), plus the squared load and the squared slew (each over its largest value) times polynomials of degree 2 or 3, three candidates of 170 to 240 terms | the square of the slew, each row weighted by 1 / (2 x value x bound) |
| threshold (`fit.threshold_shares`, delays of data and enable arcs that cross zero) | mixed of degree (4, 3, 3), (5, 3, 3) and (4, 4, 4) for each share | the logarithm of the delay plus (0.5 - share) times the input ramp, each row weighted by that shifted delay over its bound |

The mixed family exists because delays and slews grow nearly linearly with load and, at slow inputs, with the input ramp, which polynomials in the logarithms follow poorly. Fitting the value rather than its logarithm also takes delays that cross zero at slow slews without a shift, and the weights make the least squares follow the bound that the candidates are judged by. Supply and temperature powers stop at 4 and 5, because the sample holds five supplies and six temperatures.

The two variants of the mixed family follow the slow-input face of the data. The share of the input ramp in a slow output edge changes strongly with supply and temperature (at 1.5 ns and 0.5 fF the enable rise delay of ebufn_1 falls from 578 ps at 1.60 V and -25 C to -37 ps at 1.95 V and 100 C), and a total degree of 4 leaves no room for a supply or temperature power of 3 or 4 in a term that also holds the slew or the load. The output slew of mux2_4 hardly depends on the input slew up to a knee and then grows with it (on the grids of the A0 and A1 arcs it moves by at most 0.45 ps from 0.01 ns to 0.122 ns), and a single polynomial bends across the knee. The split basis has one piece below the knot and one above, and because its extra terms are zero at the knot the two pieces meet there. The knee moves with supply, temperature and load (at 0.5 fF it lies between 0.122 ns and 0.282 ns for the rise slew at 1.95 V and 100 C, and above 0.651 ns for the fall slew at 1.60 V and -25 C), so each of the five inner index values (0.023 ns to 0.651 ns) is a candidate knot. The report counts both variants in the mixed family.

The last two families are target forms that follow the input ramp. An output edge is the input edge spread by the stage's own response, and in a linear stage the two spreads add in their squares, so the square form fits the squared slew as a part driven by the load plus a part that grows with the input slew, and the least squares find the coefficients that take the ramp part out. The threshold form counts a delay from the time at which the input has covered a share of its swing instead of from its 50 % point. The header's ramp is straight and takes slew / 0.6 from rail to rail, so the form adds (0.5 - share) x slew / 0.6 to the delay, and the shift by half the ramp of the families above is the share 0. The shares are a list in the configuration rather than one measured value, because the input's switching threshold moves with supply and temperature. A share that some delay of the sample reaches before the input does is refused by the logarithm. The model file records the form and the query path inverts it, so the written and served delay stays the one between the 50 % points. Both forms are on in the default configuration. Alone they lowered one figure of the misses, and beside the added dense regions six (see Target forms and dense regions below).

The 20 added candidates make the fit about four times as costly. With every run read from the cache, `RAYON_NUM_THREADS=3 guts run --jobs 3` took 23 s of CPU time (10 s of wall time) at commit 0f28882 and 93 s (34 s) at commit c82c06c.

Each candidate is ranked by the worse of two ratios to the write bound (3 % or 1.2 ps, whichever is larger): its worst out-of-fold error, and its worst error on the selection points when fitted on the training and validation sets. The least ratio wins, then the fewer terms. The selection points are 48 points a testbench drawn by one seed over the fitted range, 16 of them on its faces. They never enter a fit. The acceptance points that `guts check unseen` simulates are drawn by another seed and are read by nothing else, so the gate judges the models on points that had no part in choosing them.

Each target ships one model, chosen per target in this order. The MLR ships where its worst ratio on the out-of-fold, test and selection points is within the write bound. Otherwise model trees (below) are fitted, and the best of them ships if it is within the write bound. Where neither is, the first of the two that is within 5 % or 2 ps ships, and where neither is that, the MLR ships.

The write rule is applied to each output edge, and an edge is written when every target of the edge is within the write bound. An edge is written to Liberty only if each of its models (the delay and the slew of a data or enable edge, the delay alone of a disable edge) stays within 3 % or 1.2 ps on the out-of-fold, test and selection points. An edge that misses is left out of the Liberty with its tables and listed in `signoff/pending` by arc and edge with its worst ratio, and an arc whose edges both miss has no timing group. Its cell is still written for the edges that pass, but carries `dont_use : true` and a comment naming each left-out edge and its worst ratio. OpenSTA drops every path through a missing edge without a word, and a synthesis tool would otherwise pick the incomplete cell.

## Sample

Every arc is simulated at the same kinds of points. The counts below are those of one arc and one side state; mux2_4's A0 and A1 arcs have two side states each.

| part | points |
|---|---|
| the shipped 7 x 7 grid at 1.80 V and 25 C and at the four corners of the supply (1.60 V, 1.95 V) and temperature (-25 C, 100 C) range | 245 |
| at each of 30 conditions (1.60, 1.70, 1.80, 1.90 and 1.95 V by -25, 0, 25, 50, 75 and 100 C): the four corners of the slew and load plane, one point on each of its edges, and 16 points drawn in log space with the arcsine density, which places more of them near the ends; points that repeat a grid point are dropped | 700 |
| at each of the four conditions 1.90 and 1.95 V by 75 and 100 C (the first region of [[sample.dense]]): 12 more points, the slew drawn uniformly in log space over the upper half of the log slew range (0.122 ns to 1.5 ns) and the load with the arcsine density | 48 |
| selection points | 48 |

The external loads of a tri-state output are the shipped power-table index_2 (0.5 fF to 76.0 fF for ebufn_1), those of mux2_4 its timing index_2 (0.5 fF to 536.5 fF). The slews span the shipped index_1, 0.01 ns to 1.5 ns. At commit 08a87dd the sample of ebufn_1 and mux2_4 was 8,328 transients, and the pin capacitances took 18 more. The first dense region added 384 of them (4.8 %), which CI simulates afresh. The run that first simulated them (`guts run --jobs 3` with the sample code of commit 08a87dd) took 30 s of wall time on 3 workers. Of its 82 s of worker time, 37 s went into the runs and 45 s into six testbench loads, which a full run pays anyway.

The dense points are listed as regions in [[sample.dense]]. A region names its supplies and temperatures (some of the sample conditions), the shares of the log slew range and of the log load range that it draws from (`slew_part` and `load_part`, counted from the low end), its count a condition, and, where it is not meant for every arc, its `cells` and `arcs`. The slew is drawn uniformly in log space and the load with the arcsine density. Each region draws from its own stream of the sample seed, and the first one keeps the stream of the single table that came before the list, so its points are exactly those of that table and adding a region moves no other point. A region that names a cell the configuration does not list is refused when the configuration is read, and one that names a cell but none of that cell's arcs when the run is planned. The three regions after the first one serve the misses of the inverting drivers, ebufn_8 and mux2_4 (see Target forms and dense regions) and add 222 runs, 96 of them to mux2_4.

## Basis study

The sample and the candidates were settled by a sequence of `guts run` on both cells while this release was developed. The table gives, for each arc, the worst ratio to the write bound of the chosen models (at most 1 is written). Only the last two rows can be made again from the repository, with `guts run` at commits 0f28882 and bf02caa. The earlier rows are the figures that those runs printed, with the configuration each one had.

| sample and candidates | ebufn_1 A to Z | ebufn_1 TE_B to Z enable | mux2_4 A0 to X | mux2_4 A1 to X | mux2_4 S to X positive | mux2_4 S to X negative |
|---|---|---|---|---|---|---|
| 10 points a condition drawn uniformly in log space; polynomial, separable and hat families on the logarithm | 4.96 | 20.63 | 4.14 | 4.60 | 3.46 | 0.92 |
| 10 points drawn with the arcsine density; mixed family added | 3.30 | 9.82 | 3.02 | 4.99 | 1.80 | 0.58 |
| the four plane corners and 12 drawn points a condition; ranking by out-of-fold and selection points | 0.78 | 1.98 | 1.86 | 1.91 | 1.16 | 0.23 |
| 4 corners, 4 edge points and 8 drawn points a condition | 1.17 | 2.34 | 1.69 | 1.99 | 1.19 | 0.23 |
| 4 corners, 4 edge points and 16 drawn points a condition (commit 0f28882) | 0.70 | 1.28 | 1.08 | 1.13 | 0.74 | 0.23 |
| the same, 12 dense points at each of four hot, high-supply conditions; slew group by condition and split at a slew knot added to the mixed family (commit bf02caa, this release) | 0.78 | 0.62 | 1.03 | 1.16 | 0.74 | 0.26 |

One more trial used the same 16 slew and load pairs at every condition. Its out-of-fold and test figures were good, but its selection figures reached 21 %, because a basis with many terms can fit the shared pairs exactly and swing between them, where only unseen points see it. It was dropped, and the ranking by selection points was added to catch the same effect in any sample.

In the run of commit 0f28882 the mixed family wins every target, and `build/report/fit.md` prints the best score of each family for each target. On ebufn_1's targets the separable family comes nearest (0.78 to 7.15, against 0.23 to 1.28 for the mixed family), and the hat family is furthest (3.9 to 21.8), because bilinear interpolation between the shipped grid points in log space does not follow the curvature between them.

## Remedies for the remaining misses

Three remedies were tried on the misses of commit 0f28882, in this order: the dense points at the slow-slew, hot, high-supply face (commit 08a87dd), the slew group by condition (commit 31b13e6) and the split at a slew knot (commit bf02caa). Each commit keeps the earlier remedies, and the dense points can be switched off with `per_condition = 0` in every region of [[sample.dense]], which gives exactly the sample of commit 0f28882.

The worst ratio of a target depends on which rows the split seed puts into the test set and the folds, so each configuration was run with three pairs of split and fold seeds: 4404 and 5505 (the embedded default), 4405 and 5506, and 4406 and 5507. With the sample and the candidates of commit 0f28882, the seeds alone move the enable rise delay from 1.11 to 2.15 and the A1 to X rise slew from 1.13 to 1.70, so one seed cannot tell a remedy from a change of split. Every run was `guts run --jobs 3 --config FILE` at the commit named, where FILE is `config/default.toml` with `per_condition` in [sample.dense] and the two seeds in [fit] edited. The sample of commit 0f28882 was read from the cache of an earlier full run, and the dense points were simulated once and read from the cache afterwards.

Each cell of the table gives the worst ratio to the write bound under the three seed pairs, in the order above.

| commit | dense points | ebufn_1 enable rise delay | mux2_4 A0 rise slew | A0 fall slew | A1 rise slew | A1 fall slew | worst other target, any seed |
|---|---|---|---|---|---|---|---|
| 08a87dd (none of the remedies) | 0 | 1.28, 1.11, 2.15 | 1.08, 1.62, 1.38 | 1.03, 1.09, 1.06 | 1.13, 1.70, 1.50 | 1.03, 0.96, 1.10 | 0.91 |
| 08a87dd (dense points) | 12 | 1.45, 1.30, 2.08 | 1.22, 1.28, 1.57 | 1.51, 1.26, 1.02 | 1.54, 1.21, 1.20 | 1.69, 1.61, 1.00 | 0.81 |
| 31b13e6 (slew group by condition) | 0 | 0.47, 0.51, 0.94 | 1.05, 1.47, 1.13 | 1.03, 1.09, 1.06 | 1.13, 1.70, 1.50 | 1.03, 0.96, 1.10 | 1.08 |
| 31b13e6 | 12 | 0.59, 0.36, 0.72 | 1.03, 1.02, 1.07 | 1.27, 1.26, 1.02 | 1.16, 1.07, 1.20 | 1.57, 1.61, 1.00 | 0.81 |
| bf02caa (split at a slew knot) | 0 | 0.47, 0.51, 0.94 | 1.05, 1.47, 1.13 | 1.09, 1.03, 1.00 | 1.12, 1.64, 1.48 | 0.94, 0.96, 0.99 | 1.08 |
| bf02caa (this release) | 12 | 0.59, 0.36, 0.72 | 1.03, 1.02, 1.07 | 0.95, 1.08, 1.07 | 1.16, 1.40, 1.16 | 0.82, 0.97, 0.86 | 0.78 |
| bf02caa, 24 dense points | 24 | 0.46, 3.83, 3.60 | 1.60, 1.74, 1.18 | 0.96, 1.02, 0.93 | 2.18, 1.50, 1.56 | 0.95, 1.05, 1.02 | 0.95 |
| bf02caa, dense slews from the upper quarter (`slew_fraction = 0.25`) | 12 | 0.46, 0.57, 0.54 | 1.14, 1.01, 0.98 | 0.94, 1.04, 1.13 | 1.15, 1.01, 1.14 | 0.75, 1.01, 1.01 | 0.82 |

The dense points alone made every miss worse under the default seeds (1.22 to 1.69 against 1.03 to 1.28). Under the other two seed pairs they moved the misses both ways, for example the A1 rise slew from 1.70 and 1.50 down to 1.21 and 1.20 but the A1 fall slew from 0.96 up to 1.61 under the second pair. The slew group by condition brings the enable rise delay of ebufn_1 within the bound under every seed and sample (0.36 to 0.94), and does little for the mux2_4 slews. The split at a slew knot lowers the fall slews of mux2_4 with the dense points (A1 fall slew 1.57, 1.61, 1.00 without the split, 0.82, 0.97, 0.86 with it), and changes them by at most 0.11 without them. Once the two bases are in, the dense points lower the A0 rise slew under every seed, the A1 rise slew under the second and third seeds, the A1 fall slew under the first and third, and the worst other target (0.78 against 1.08). They raise the A0 fall slew under the second and third seeds (1.08 and 1.07 against 1.03 and 1.00). On balance all three remedies are kept. Doubling the dense points made the enable rise delay miss by up to 3.83 on one test point (1.95 V, 100 C, 1.5 ns, 1.16 fF, where the delay rises from -37 ps at 0.5 fF to 113 ps at 2.67 fF), and drawing the dense slews from the upper quarter of the range traded the A1 rise slew against the A0 slews, so neither was kept.

Two variants of the split were tried on uncommitted changes to the code that became commit bf02caa, with the dense points off and the default seeds only, so their figures cannot be made again from the repository. The candidate list then also held the split degrees (4, 3, 3, 4) and (5, 3, 3, 3), which changed no figure of the committed split and were dropped. A knot in the normalised ln slew rather than in the raw slew gave 1.02, 1.18, 1.12 and 1.14 on the four mux2_4 slews and put the S to X positive rise slew at 1.09. Extra terms beyond the knot separable in (ln slew, ln load) of degree 1 and (supply, temperature) of degree 2 or 3 gave 1.05, 1.10, 1.12 and 0.89, against 1.05, 1.09, 1.12 and 0.94 for the committed split. Neither was kept.

Note that more candidates also widen the gap between the score that ranks a candidate and its figures on the test set, which takes no part in the choice. In this release the ebufn_1 A to Z fall slew scores 0.40 and reaches 0.78 on the test set, and under the second seed pair the A1 to X rise slew scores 1.01 and reaches 1.40 on the test set.

## The written library

The table gives every output edge of the six cells as the embedded default writes it: the worst ratio of its targets to the write bound on the out-of-fold, test and selection points, the kinds of model that its targets ship, whether the Liberty holds it, and the worst ratio of its targets to 5 % or 2 ps on the acceptance points of `guts check unseen`, which holds every edge that `guts delay` serves. The figures come from `guts run --jobs 8` on the embedded default at commit c30b8d7, every transient from the cache, whose models and Liberty sample are committed, and from `guts check unseen --jobs 8` on the same build (3,072 values, all within the bound). The disable edges are measured with the criteria of `doc/disable.md`: current 4 % for 0 to Z and charge 50 % for 1 to Z.

| cell | arc | edge | worst / write bound | kinds | written | worst unseen / (5 % or 2 ps) |
|---|---|---|---|---|---|---|
| a2bb2o_1 | A1_N to X | rise | 0.19 | MLR | yes | 0.11 |
| a2bb2o_1 | A1_N to X | fall | 0.12 | MLR | yes | 0.03 |
| a2bb2o_1 | A2_N to X | rise | 0.15 | MLR | yes | 0.04 |
| a2bb2o_1 | A2_N to X | fall | 0.13 | MLR | yes | 0.03 |
| a2bb2o_1 | B1 to X | rise | 0.39 | MLR | yes | 0.06 |
| a2bb2o_1 | B1 to X | fall | 0.60 | MLR | yes | 0.11 |
| a2bb2o_1 | B2 to X | rise | 0.47 | MLR | yes | 0.15 |
| a2bb2o_1 | B2 to X | fall | 0.64 | MLR | yes | 0.11 |
| ebufn_1 | A to Z | rise | 0.61 | MLR | yes | 0.19 |
| ebufn_1 | A to Z | fall | 0.78 | MLR | yes | 0.13 |
| ebufn_1 | TE_B to Z enable | rise | 0.62 | MLR | yes | 0.18 |
| ebufn_1 | TE_B to Z enable | fall | 0.33 | MLR | yes | 0.10 |
| ebufn_1 | TE_B to Z disable | 0 to Z | 0.46 | MLR | yes | 0.17 |
| ebufn_1 | TE_B to Z disable | 1 to Z | 2.85 | MLR | no | not served |
| ebufn_8 | A to Z | rise | 0.81 | MLR, model tree | yes | 0.32 |
| ebufn_8 | A to Z | fall | 0.81 | MLR | yes | 0.35 |
| ebufn_8 | TE_B to Z enable | rise | 0.98 | MLR | yes | 0.36 |
| ebufn_8 | TE_B to Z enable | fall | 0.32 | MLR | yes | 0.15 |
| ebufn_8 | TE_B to Z disable | 0 to Z | 0.18 | MLR | yes | 0.09 |
| ebufn_8 | TE_B to Z disable | 1 to Z | 3.76 | MLR | no | not served |
| einvn_4 | A to Z | rise | 1.90 | MLR | no | not served |
| einvn_4 | A to Z | fall | 1.31 | MLR | no | 0.61 |
| einvn_4 | TE_B to Z enable | rise | 0.94 | MLR | yes | 0.22 |
| einvn_4 | TE_B to Z enable | fall | 0.38 | MLR | yes | 0.09 |
| einvn_4 | TE_B to Z disable | 0 to Z | 0.42 | MLR | yes | 0.17 |
| einvn_4 | TE_B to Z disable | 1 to Z | 2.63 | MLR | no | not served |
| einvp_2 | A to Z | rise | 1.81 | MLR | no | not served |
| einvp_2 | A to Z | fall | 1.12 | MLR | no | 0.42 |
| einvp_2 | TE to Z enable | rise | 0.25 | MLR | yes | 0.09 |
| einvp_2 | TE to Z enable | fall | 0.58 | MLR | yes | 0.19 |
| einvp_2 | TE to Z disable | 0 to Z | 2.39 | MLR | no | not served |
| einvp_2 | TE to Z disable | 1 to Z | 0.15 | MLR | yes | 0.04 |
| mux2_4 | A0 to X | rise | 1.05 | MLR | no | 0.34 |
| mux2_4 | A0 to X | fall | 0.91 | MLR | yes | 0.42 |
| mux2_4 | A1 to X | rise | 1.17 | MLR | no | 0.34 |
| mux2_4 | A1 to X | fall | 0.88 | MLR | yes | 0.44 |
| mux2_4 | S to X positive | rise | 0.74 | MLR | yes | 0.07 |
| mux2_4 | S to X positive | fall | 0.69 | MLR | yes | 0.15 |
| mux2_4 | S to X negative | rise | 0.08 | MLR | yes | 0.04 |
| mux2_4 | S to X negative | fall | 0.26 | MLR | yes | 0.09 |

Thirty of the forty edges are written. Against the release before it, ebufn_8's A to Z rise edge is written now, because its rise slew ships a model tree (0.81) fitted to the sample with the slowest-slew region. The disable edges changed with their criteria. The 0 to Z edges of ebufn_1, ebufn_8 and einvn_4 stay written at current 4 % (0.46, 0.18 and 0.42), and einvp_2's 1 to Z edge is written at charge 50 % (0.15). einvp_2's 0 to Z edge steps with slew at current 4 % and stays out. The 1 to Z edges of the other three drivers are continuous at charge 50 % but their models miss (2.63 to 3.76). The A to Z edges of the inverting drivers and mux2_4's A0 and A1 rise edges miss as before, after every remedy of the sections above. Each missed edge stands in `signoff/pending` with its error, and every cell but a2bb2o_1 carries `dont_use`.

## Figures of the first three cells

The figures of this section come from `guts run --jobs 8` on the embedded default of that time (ebufn_1, ebufn_8 and mux2_4) at commit 7698637, the run whose models are committed in `models/` at commit b1b093b and printed in its `build/report/fit.md`. The worst errors are relative to the measured value. Where the value is small, the 1.2 ps part of the bound decides, so a large percentage can still be within the bound (the enable rise delay and the disable delays cross zero at slow slews). The write rule is applied to each output edge, so an edge is written when every target of that edge meets it.

| cell | target | basis | terms | out-of-fold worst % | test worst % | selection worst % | worst / bound | written |
|---|---|---|---|---|---|---|---|---|
| ebufn_1 | A to Z rise delay | split at 0.282 ns | 245 | 0.54 | 1.51 | 0.21 | 0.50 | yes |
| ebufn_1 | A to Z rise slew | slew group by condition | 165 | 1.84 | 0.90 | 0.83 | 0.61 | yes |
| ebufn_1 | A to Z fall delay | split at 0.122 ns | 245 | 0.25 | 0.40 | 0.35 | 0.13 | yes |
| ebufn_1 | A to Z fall slew | split at 0.122 ns | 245 | 1.43 | 2.70 | 1.41 | 0.78 | yes |
| ebufn_1 | TE_B to Z enable rise delay | slew group by condition | 255 | 3.57 | 0.98 | 0.77 | 0.59 | yes |
| ebufn_1 | TE_B to Z enable rise slew | split at 0.651 ns | 245 | 1.73 | 1.87 | 0.83 | 0.62 | yes |
| ebufn_1 | TE_B to Z enable fall delay | split at 0.651 ns | 245 | 0.52 | 1.00 | 0.35 | 0.33 | yes |
| ebufn_1 | TE_B to Z enable fall slew | split at 0.0531 ns | 245 | 0.98 | 1.53 | 0.78 | 0.24 | yes |
| ebufn_1 | TE_B to Z disable 0 to Z delay | split at 0.282 ns | 175 | 38.79 | 12.94 | 3.32 | 0.42 | yes |
| ebufn_1 | TE_B to Z disable 1 to Z delay | split at 0.0531 ns | 175 | 1111.01 | 373.55 | 9.87 | 4.65 | no |
| ebufn_8 | A to Z rise delay | split at 0.651 ns | 245 | 0.77 | 0.60 | 0.28 | 0.26 | no (edge left out) |
| ebufn_8 | A to Z rise slew | split at 0.0531 ns | 245 | 2.41 | 5.33 | 2.31 | 1.78 | no |
| ebufn_8 | A to Z fall delay | split at 0.122 ns | 245 | 0.41 | 0.50 | 0.22 | 0.17 | yes |
| ebufn_8 | A to Z fall slew | split at 0.282 ns | 155 | 3.31 | 2.66 | 1.91 | 0.89 | yes |
| ebufn_8 | TE_B to Z enable rise delay | slew group by condition | 230 | 2.45 | 2.17 | 0.56 | 0.41 | yes |
| ebufn_8 | TE_B to Z enable rise slew | slew group by condition | 255 | 2.94 | 2.81 | 1.13 | 0.98 | yes |
| ebufn_8 | TE_B to Z enable fall delay | split at 0.122 ns | 245 | 0.38 | 0.28 | 0.19 | 0.13 | yes |
| ebufn_8 | TE_B to Z enable fall slew | split at 0.282 ns | 245 | 1.77 | 0.99 | 0.51 | 0.32 | yes |
| ebufn_8 | TE_B to Z disable 0 to Z delay | split at 0.122 ns | 155 | 0.61 | 0.68 | 0.54 | 0.23 | yes |
| ebufn_8 | TE_B to Z disable 1 to Z delay | mixed | 65 | 163.36 | 134.55 | 132.63 | 2.84 | no |
| mux2_4 | A0 to X rise delay | split at 0.0231 ns | 245 | 0.44 | 0.38 | 0.22 | 0.15 | no (edge left out) |
| mux2_4 | A0 to X rise slew | slew group by condition | 230 | 3.33 | 3.88 | 2.51 | 1.03 | no |
| mux2_4 | A0 to X fall delay | split at 0.282 ns | 245 | 0.34 | 0.22 | 0.38 | 0.13 | yes |
| mux2_4 | A0 to X fall slew | split at 0.122 ns | 175 | 2.69 | 2.99 | 2.67 | 0.95 | yes |
| mux2_4 | A1 to X rise delay | split at 0.282 ns | 245 | 0.37 | 0.29 | 0.36 | 0.12 | no (edge left out) |
| mux2_4 | A1 to X rise slew | slew group by condition | 165 | 6.13 | 3.23 | 2.51 | 1.16 | no |
| mux2_4 | A1 to X fall delay | split at 0.0231 ns | 175 | 0.51 | 0.87 | 0.29 | 0.29 | yes |
| mux2_4 | A1 to X fall slew | split at 0.651 ns | 175 | 2.63 | 2.48 | 1.20 | 0.82 | yes |
| mux2_4 | S to X positive rise delay | split at 0.282 ns | 245 | 0.32 | 0.50 | 0.11 | 0.17 | yes |
| mux2_4 | S to X positive rise slew | slew group by condition | 230 | 1.75 | 2.34 | 0.83 | 0.74 | yes |
| mux2_4 | S to X positive fall delay | split at 0.282 ns | 245 | 0.30 | 0.26 | 0.15 | 0.10 | yes |
| mux2_4 | S to X positive fall slew | split at 0.651 ns | 245 | 1.40 | 2.07 | 0.64 | 0.69 | yes |
| mux2_4 | S to X negative rise delay | split at 0.0231 ns | 245 | 0.23 | 0.24 | 0.16 | 0.08 | yes |
| mux2_4 | S to X negative rise slew | mixed | 210 | 0.39 | 0.42 | 0.14 | 0.08 | yes |
| mux2_4 | S to X negative fall delay | slew group by condition | 230 | 0.36 | 0.46 | 0.30 | 0.15 | yes |
| mux2_4 | S to X negative fall slew | split at 0.282 ns | 245 | 0.88 | 1.09 | 0.56 | 0.26 | yes |

Every enable edge of both drivers and the 0 to Z disable edge of both are written. The 1 to Z disable delays miss by 4.65 and 2.84 times, because at the chosen criterion they step with slew (`doc/disable.md`), and ebufn_8's A to Z rise slew misses by 1.78 times at 1.95 V, 100 C and 1.5 ns, where the output slew turns from following the load to following the input ramp, as mux2_4's A0 and A1 slews do below.

`guts check unseen --jobs 8` on the models of that run held every written edge against direct runs at its 48 acceptance points: 1,344 values, the worst at 0.43 times the bound of 5 % or 2 ps (mux2_4 A0 to X fall slew). The worst of each enable and disable target:

| cell | target | worst / (5 % or 2 ps) | at |
|---|---|---|---|
| ebufn_1 | TE_B to Z enable rise delay | 0.15 | 1.661 V, 52.1 C, 0.121 ns, 15.0 fF |
| ebufn_1 | TE_B to Z enable rise slew | 0.18 | 1.646 V, 100.0 C, 0.271 ns, 5.88 fF |
| ebufn_1 | TE_B to Z enable fall delay | 0.07 | 1.912 V, 79.4 C, 1.5 ns, 1.14 fF |
| ebufn_1 | TE_B to Z enable fall slew | 0.11 | 1.648 V, 96.2 C, 1.063 ns, 1.47 fF |
| ebufn_1 | TE_B to Z disable 0 to Z delay | 0.11 | 1.771 V, 50.7 C, 1.498 ns |
| ebufn_8 | TE_B to Z enable rise delay | 0.16 | 1.737 V, -23.8 C, 0.562 ns, 105.9 fF |
| ebufn_8 | TE_B to Z enable rise slew | 0.37 | 1.803 V, 7.8 C, 0.693 ns, 43.5 fF |
| ebufn_8 | TE_B to Z enable fall delay | 0.05 | 1.624 V, 25.5 C, 0.535 ns, 29.3 fF |
| ebufn_8 | TE_B to Z enable fall slew | 0.15 | 1.640 V, 88.0 C, 0.194 ns, 0.51 fF |
| ebufn_8 | TE_B to Z disable 0 to Z delay | 0.09 | 1.634 V, 22.4 C, 0.194 ns |

The check covers the edges that `guts delay` serves, every written edge among them. On the same models with the serve rule of commit 60d22c0 it compared 1,536 values, the worst still at 0.43, and mux2_4's A0 and A1 rise edges, served but not written, reached 0.32 and 0.36. The 1 to Z disable delays and ebufn_8's A to Z rise edge are not served and were not held against direct runs.

Two arcs of mux2_4 still miss on their rise edge, each on its rise slew at the slow-slew, hot, high-supply face:

| arc | worst / write bound | where | worst / use bound (5 % or 2 ps) |
|---|---|---|---|
| A0 to X | 1.03 | rise slew out of fold at 1.95 V, 100 C, 1.474 ns and 0.50 fF, and on the test set at 1.95 V, 100 C, 1.5 ns and 1.60 fF | 0.62 |
| A1 to X | 1.16 | rise slew out of fold at the grid point 1.95 V, 100 C, 1.5 ns and 5.12 fF | 0.70 |

The use bound is 5/3 of the write bound at every value, so both arcs meet 5 % or 2 ps on the out-of-fold, test and selection points. Under the other two seed pairs their worst ratios reach 1.08 and 1.40 (0.65 and 0.84 of the use bound). The rise edges of both arcs stay left out of the Liberty, and their fall edges are written. None of the bases above follows the moving knee of the rise slew within 3 % at that corner of the range. The slew of these arcs is also the larger of two side states, which can put a crease into the surface where the two cross. The data set keeps only the larger value, so this was not checked.

## The inverting drivers and a2bb2o_1

einvp_2, einvn_4 and a2bb2o_1 were characterised whole with the candidates and sample above (`guts run` on the six cells at commit 1030c1e, whose models are committed), and their basis study is the family table of that run's `build/report/fit.md`. The worst ratio to the write bound of the best candidate of each family, on the targets that miss:

| cell | target | polynomial | separable | hat | mixed |
|---|---|---|---|---|---|
| einvp_2 | A to Z rise slew | 4.45 | 3.55 | 7.58 | 1.97 |
| einvp_2 | A to Z fall delay | 37.77 | 12.07 | 25.32 | 1.02 (1.18 on the test set) |
| einvp_2 | A to Z fall slew | 4.25 | 2.53 | 3.52 | 1.05 |
| einvp_2 | TE to Z disable 0 to Z | 15.63 | 15.46 | 21.12 | 1.81 (2.65 on the test set) |
| einvn_4 | A to Z rise slew | 4.70 | 3.79 | 7.32 | 2.46 |
| einvn_4 | A to Z fall delay | 24.04 | 13.91 | 43.40 | 1.25 |
| einvn_4 | A to Z fall slew | 4.33 | 3.71 | 4.27 | 1.20 |
| einvn_4 | TE_B to Z disable 1 to Z | 13.12 | 13.12 | 30.20 | 3.40 |

The mixed family wins every target, as on the first cells, and the three remedies of the section above are part of it. The A to Z arcs of both inverting drivers miss on both edges, so they are left out whole; their fall edges stay within 5 % or 2 ps and are served by `guts delay`, their rise edges are not. Every a2bb2o_1 target is within 0.64 of the bound, and every enable edge of the two drivers is written. `guts check unseen` on these models compared 2,976 values of every served edge of the six cells, the worst at 0.60 of 5 % or 2 ps (einvn_4 A to Z fall slew at 1.60 V, 13.7 C, 0.041 ns, 23.1 fF).

The einvp_2 enable fall table crosses zero steeply at slow slews (-85 ps at 3.6 fF to 35 ps at 8 fF at 1.5 ns), and needs 25 load points to keep every cell centre within 1 % or 0.4 ps of the model. The table limit `liberty.max_points` was raised from 24 to 32 for it, and the centre bound is unchanged.

## Model tree

The model tree is fitted only to a target whose MLR misses the write bound, and it is not one of the kinds of "Fast and Low-Error Prediction of Logic Gate Cell Characterization". `build/report/fit.md` names the kind of each shipped model (`mlr` or `model_tree`) and lists the trees in a table of their own, beside the MLR of the same target. The model column there names the input and normalised threshold of each tree's first cut, and it ends with the response of the cuts ("cut on the target" or "cut on the MLR residual"). For a shipped tree, its terms column counts the coefficients of every leaf.

A tree is grown best-first on one of two responses, and each gives its own candidates. The first is the fitted target, which is the value itself for the mixed bases. The second is the size of the residual of the target's chosen MLR over the write bound, |value - MLR prediction| / max(3 % of value, 1.2 ps), so the cuts go where the MLR misses. Inside cross-validation that MLR is fitted on each fold's own training rows, so no held-out row moves a cut of its fold, and the refit cuts on the residuals of the MLR fitted on every fitting row. The sign of the residual is dropped, because the residual of a least-squares fit averages near zero over any broad region, and a region where it swings either way would not show. At each step the leaf whose best cut lowers the sum of squared errors most is cut in two. The cut is searched over the four normalised inputs, with thresholds midway between sorted distinct values, and the one with the least sum of squared errors of its two sides wins. Ties go to the lower input (supply, temperature, ln slew, ln load), then to the lower threshold. The decision tree and the random forest are to use the same search, which also takes repeated rows and a subset of the inputs. Trees of 2, 3 and 4 leaves are tried.

Each leaf is fitted by weighted least squares, as an MLR candidate is, on its own rows and on the rows within 0.1 of the normalised range beyond each of its bounds. Across a cut the prediction blends the two sides linearly from the threshold less 0.1 to the threshold plus 0.1, so the model is continuous. A step would not do, because bilinear interpolation in a table stays halfway up a step however fine the grid is. Every leaf must hold at least twice its basis terms among a fold's training rows. The refit on the training and validation sets scales that count by their rows over those of the smallest fold's training part. A leaf whose widened range in slew does not contain a slew knot drops the terms beyond the knot, because they are zero there or repeat the slew terms. A hat whose support misses the leaf would be dropped likewise, though no leaf basis uses hats.

| leaf basis | terms |
|---|---|
| mixed, degree (3, 1, 1), (3, 2, 2), (4, 2, 2), (3, 3, 3) and (4, 3, 3) | 45, 65, 100, 105 and 140 |
| mixed split at each inner slew index value, degree (3, 2, 2, 2) and (4, 3, 3, 2) | 80 and 155 |

Each basis at each leaf count and on each response is one candidate. It is judged on the same split, folds and selection points as the target's MLR candidates, with every fold growing its own tree, and ranked by the worse of its out-of-fold and selection ratios, then by fewer leaves. The test set judges only the tree that ranks first.

A model tree file has the kind `model_tree`. Its `basis` field names the basis of the leaves, its `coefficients` list is empty, and its `tree` field holds the `band` (0.1) and the nodes. A split node names the input (0 to 3, in the order above) and the normalised threshold, with the nodes `below` and `above` it. A leaf lists the basis terms it keeps, in rising order, and their coefficients. The reader refuses a model tree file for the same faults as an MLR file (a SHA-256 other than the one in `cell.json`, cell, arc, edge, quantity, bounds, values range, a prediction more than one span beyond the measured values). It also refuses a tree without leaves or splits that it can evaluate, coefficients outside the leaves, and an `mlr` file that holds a tree.

### Results

The table gives, for each target of the arcs that missed, the worst ratio to the write bound of the MLR and of the model tree under the split and fold seeds 4404 and 5505, 4405 and 5506, and 4406 and 5507, and the kind that shipped. A tree is fitted only where the MLR misses, so "not tried" marks a seed under which the MLR met the bound. Every run was `guts run --cells CELL --arcs ARC --build DIR --jobs 1 --config FILE` at commit 204e925, where FILE is `config/default.toml` with the two seeds in [fit] edited. The arcs were A_Z of einvp_2, einvn_4 and ebufn_8, and A0_X and A1_X of mux2_4, and every transient came from the shared cache except 6 in the first einvn_4 run.

| cell | target | MLR | model tree | shipped |
|---|---|---|---|---|
| einvp_2 | A to Z rise delay | 1.01, 0.90, 1.26 | 0.98, not tried, 0.90 | tree, MLR, tree |
| einvp_2 | A to Z rise slew | 1.97, 2.30, 1.95 | 3.01, 2.39, 2.17 | MLR, MLR, MLR |
| einvp_2 | A to Z fall delay | 1.18, 1.23, 1.26 | 2.00, 1.70, 1.82 | MLR, MLR, MLR |
| einvp_2 | A to Z fall slew | 1.05, 1.36, 1.52 | 1.29, 1.34, 1.28 | MLR, MLR, MLR |
| einvn_4 | A to Z rise delay | 1.13, 1.28, 1.08 | 0.89, 1.06, 0.78 | tree, MLR, tree |
| einvn_4 | A to Z rise slew | 2.46, 2.00, 1.88 | 3.09, 3.20, 2.88 | MLR, MLR, MLR |
| einvn_4 | A to Z fall delay | 1.25, 1.19, 1.23 | 2.04, 2.15, 1.37 | MLR, MLR, MLR |
| einvn_4 | A to Z fall slew | 1.20, 1.15, 1.11 | 1.21, 1.19, 1.40 | MLR, MLR, MLR |
| ebufn_8 | A to Z rise slew | 1.78, 1.42, 1.64 | 1.31, 1.51, 2.28 | tree, MLR, MLR |
| mux2_4 | A0 to X rise slew | 1.03, 1.02, 1.07 | 0.95, 1.08, 1.39 | tree, MLR, MLR |
| mux2_4 | A0 to X fall slew | 0.95, 1.08, 1.07 | not tried, 1.29, 1.14 | MLR, MLR, MLR |
| mux2_4 | A1 to X rise slew | 1.16, 1.40, 1.16 | 1.13, 1.01, 1.12 | MLR, MLR, MLR |

The tree ships for six targets out of the 34 where it was fitted, and it brings one edge within the write rule: mux2_4's A0 to X rise edge under the first seed pair (rise slew 0.95 against 1.03 for the MLR). Under the other two seed pairs the same edge still misses (1.08 and 1.39). The tree lowers the rise delays of both inverting drivers below the bound under two of the three seed pairs, but their rise slews and fall delays stay over it, so their A to Z edges are still left out. On those targets the tree is worse than the MLR (rise slews 2.17 to 3.20 against 1.88 to 2.46, fall delays 1.37 to 2.15 against 1.18 to 1.26). The MLR bases chosen for these targets hold 165 to 245 terms, while a leaf of a two-leaf tree can take about 167 at most, because a fold's training part holds about 670 rows of the target. The cuts also follow the spread of the value rather than the corners where the MLR misses. Every shipped tree cuts first on the load, at 0.54 to 0.83 of its normalised range, where the values are largest.

Fitting the trees took 2.5 s to 5.3 s of one thread a target, 139 s over the 34 targets of these twelve runs (4.1 s on average), as printed by each run. The MLR fits are unchanged, and a target whose MLR meets the write bound costs nothing more.

### Cuts on the MLR residual

The second table repeats the twelve runs with both responses, at commit d00552a, as `guts run --cells CELL --arcs ARC --build DIR --jobs 2 --config FILE` with the same FILEs and arcs. Every transient came from the shared cache. The MLR and the trees cut on the target came out as in the first table. A tree cut on the residual ships for none of the targets.

| cell | target | MLR | tree cut on the target | tree cut on the MLR residual | shipped |
|---|---|---|---|---|---|
| einvp_2 | A to Z rise delay | 1.01, 0.90, 1.26 | 0.98, not tried, 0.90 | 1.26, not tried, 1.15 | target tree, MLR, target tree |
| einvp_2 | A to Z rise slew | 1.97, 2.30, 1.95 | 3.01, 2.39, 2.17 | 3.00, 3.12, 3.25 | MLR, MLR, MLR |
| einvp_2 | A to Z fall delay | 1.18, 1.23, 1.26 | 2.00, 1.70, 1.82 | 2.30, 1.64, 2.31 | MLR, MLR, MLR |
| einvp_2 | A to Z fall slew | 1.05, 1.36, 1.52 | 1.29, 1.34, 1.28 | 1.34, 1.88, 2.29 | MLR, MLR, MLR |
| einvn_4 | A to Z rise delay | 1.13, 1.28, 1.08 | 0.89, 1.06, 0.78 | 1.17, 1.23, 1.20 | target tree, MLR, target tree |
| einvn_4 | A to Z rise slew | 2.46, 2.00, 1.88 | 3.09, 3.20, 2.88 | 3.28, 3.14, 2.81 | MLR, MLR, MLR |
| einvn_4 | A to Z fall delay | 1.25, 1.19, 1.23 | 2.04, 2.15, 1.37 | 1.92, 7.26, 2.53 | MLR, MLR, MLR |
| einvn_4 | A to Z fall slew | 1.20, 1.15, 1.11 | 1.21, 1.19, 1.40 | 1.31, 1.53, 1.66 | MLR, MLR, MLR |
| ebufn_8 | A to Z rise slew | 1.78, 1.42, 1.64 | 1.31, 1.51, 2.28 | 1.23, 2.55, 2.41 | target tree, MLR, MLR |
| mux2_4 | A0 to X rise slew | 1.03, 1.02, 1.07 | 0.95, 1.08, 1.39 | 1.35, 1.21, 1.33 | target tree, MLR, MLR |
| mux2_4 | A0 to X fall slew | 0.95, 1.08, 1.07 | not tried, 1.29, 1.14 | not tried, 1.13, 1.00 | MLR, MLR, MLR |
| mux2_4 | A1 to X rise slew | 1.16, 1.40, 1.16 | 1.13, 1.01, 1.12 | 1.40, 1.65, 1.43 | MLR, MLR, MLR |

The residual moves the cuts. Every tree cut on the target cuts first on the load (34 of 34), while 26 of the 34 trees cut on the residual cut first on the slew (23 of them at 0.13 to 0.57 of its normalised range, 3 at 0.66 to 0.83) and the other 8 on the load at 0.27 to 0.49. The trees do not get better for it. The tree cut on the residual is below the tree cut on the target for 9 of the 34 targets and below the MLR for 4 (ebufn_8's rise slew under the first seed pair, 1.23 against 1.78 for the MLR, is the largest gain). Elsewhere it is often worse, up to 7.26 against 2.15 for einvn_4's fall delay under the second seed pair. It meets the write bound once, on mux2_4's A0 to X fall slew under the third seed pair (0.997 against 1.07 for the MLR). There the tree cut on the target ranked first on its out-of-fold and selection ratios, which were at most 0.997, and then missed on the test set (1.14), so the MLR shipped. The A0 to X edge would still miss on its rise slew (1.07 and higher). The leaves are the likely limit, which the cuts do not lift. A leaf basis holds at most 155 terms, fewer than the 165 to 245 of the MLR it replaces, so the leaf placed over the region where the MLR misses must follow the hardest part of the surface with fewer terms than the MLR had.

Fitting the trees cut on the residual took 1.2 s to 2.6 s a target on two threads, 64 s over the 34 targets (1.9 s on average), against 1.7 s to 2.6 s and 73 s for the trees cut on the target in the same runs, as printed by each run. Its code is small and is kept as a candidate, so you can drop it without touching the first kind of cut.

## Target forms and dense regions

The misses listed in `signoff/pending` for the A to Z arcs of einvp_2, einvn_4 and ebufn_8 and the A0 and A1 arcs of mux2_4 were tried against the two target forms of the candidate list and three more dense regions. The forms are `square_slews = true` and `threshold_shares = [0.2, 0.3, 0.4]` in [fit]. The regions follow the first one in [[sample.dense]]:

| region | cells and arcs | conditions | slews (share of the log range) | loads (share of the log range) | points a condition | runs added |
|---|---|---|---|---|---|---|
| fast slews | einvp_2 and einvn_4, A to Z | 1.90 and 1.95 V by 75 and 100 C | 0.2 to 0.6 (0.027 ns to 0.20 ns) | 0 to 0.2 | 6 | 24 an arc |
| slow slews | einvp_2 and einvn_4, A to Z | 1.60, 1.80 and 1.95 V by -25, 25 and 100 C | 0.6 to 1 (0.20 ns to 1.5 ns) | 0 to 0.25 | 3 | 27 an arc |
| slowest slews | ebufn_8 A to Z, mux2_4 A0 and A1 to X | 1.90 and 1.95 V by 75 and 100 C | 0.75 to 1 (0.43 ns to 1.5 ns) | 0 to 0.3 | 6 | 24 an arc, 48 for each mux2_4 arc (two side states) |

The regions add 222 runs to the sample of the six cells. Every figure below comes from `guts run --cells CELL --arcs ARC --config FILE --build DIR --jobs 1` at commit 10d8b47, two runs at a time, with the simulation cache of a full run. FILE is `config/default.toml` of that commit with the split and fold seeds of [fit] set to one of the three pairs, with the forms turned off (`square_slews = false`, `threshold_shares = []`) in the rows without them, and with the three regions added in the rows with them. Each cell gives the worst ratio to the write bound under the seed pairs 4404 and 5505, 4405 and 5506, and 4406 and 5507, in that order.

| remedy | einvp_2 rise slew | einvp_2 fall delay | einvn_4 rise slew | einvn_4 fall delay | ebufn_8 rise slew | mux2_4 A0 rise slew | mux2_4 A1 rise slew | worst other target of these arcs |
|---|---|---|---|---|---|---|---|---|
| none | 1.97, 2.30, 1.95 | 1.18, 1.23, 1.26 | 2.46, 2.00, 1.88 | 1.25, 1.19, 1.23 | 1.78, 1.42, 1.64 | 1.03, 1.02, 1.07 | 1.16, 1.40, 1.16 | 1.52 (einvp_2 fall slew, pair 3) |
| forms | 1.97, 2.30, 1.95 | 1.18, 1.23, 1.26 | 2.46, 2.00, 1.88 | 1.25, 1.19, 1.19 | 1.78, 1.42, 1.64 | 1.03, 1.02, 1.07 | 1.16, 1.40, 1.16 | 1.52 (einvp_2 fall slew, pair 3) |
| regions | 1.81, 2.34, 2.00 | 1.12, 1.02, 1.37 | 1.90, 1.97, 1.79 | 1.31, 1.31, 1.24 | 1.07, 1.24, 1.97 | 1.05, 1.04, 1.03 | 1.17, 1.00, 1.05 | 1.42 (mux2_4 A1 fall slew, pair 2) |
| forms and regions | 1.81, 2.34, 2.00 | 1.12, 1.02, 1.30 | 1.90, 1.97, 1.79 | 1.31, 1.24, 1.24 | 1.07, 1.05, 1.97 | 1.05, 0.89, 1.03 | 1.17, 0.99, 1.03 | 1.42 (mux2_4 A1 fall slew, pair 2) |

An edge is written only when both of its targets meet the bound, so the edges tell the same story more coarsely. Of the ten edges of these five arcs under the three seed pairs (30 in all), 7 were within the write bound with neither remedy, 7 with the forms, 9 with the regions and 10 with both. The geometric mean of the 30 edge ratios was 1.27, 1.27, 1.22 and 1.20.

The forms alone changed one figure, einvn_4's fall delay under the third pair (1.23 to 1.19, the threshold form at share 0.4). The square form scored worse than the mixed family on every slew target of the five arcs (on einvn_4's rise slew 4.20, 2.48 and 3.19 against 2.46, 2.00 and 1.88), and on einvp_2's rise slew every square candidate was refused under all three pairs. The rank rule refused them: a small program outside the repository that calls `guts::fit::fit` with the three square candidates on the sample of the first-pair run without remedies (commit 0f19aba) gave least to greatest singular values of 6.9e-11, 3.9e-12 and 4.2e-12, under the limit of 1e-10. The weights 1 / (2 x value x bound) spread about as the square of the range of the slews, which makes such a design ill conditioned. The threshold form scored 1.51, 1.74 and 1.67 on einvp_2's fall delay against 1.02, 1.23 and 1.26 for the mixed family, and no share below 0.4 won a target.

The regions moved the figures both ways. They lowered einvn_4's rise slew under every pair and ebufn_8's and mux2_4's A1 rise slews under two, and they raised einvn_4's fall delay under every pair (1.25, 1.19 and 1.23 to 1.31, 1.31 and 1.24). They also brought the other targets of the inverting drivers down (the worst other target fell from 1.52 to 1.42), but they cost mux2_4's A1 fall edge under the second pair, whose fall slew rose from 0.97 to 1.42. With the regions in, the forms won six targets and raised none. The square form won ebufn_8's rise slew (1.24 to 1.05) and mux2_4's A0 rise slew (1.04 to 0.89) under the second pair and the A1 rise slew under the second and third, and the threshold form at share 0.4 won einvp_2's fall delay under the third pair and einvn_4's under the second. Both remedies are kept in the default configuration on these counts. Note that under the default pair no edge crosses the write bound either way. The default configuration of commit 6f383a2, run the same way with `--config config/default.toml`, gave exactly the first figure of each cell of the last row, and `guts delay` on the models of that run serves ebufn_8's A to Z rise edge (1.07 times the write bound, within 5 % or 2 ps) while leaving it out of the Liberty.

The points that a region draws move the figures about as much as the remedies do. A trial with the forms, the fast-slew region for the inverting drivers and the slowest-slew region for ebufn_8 alone (run the same way at the same commit) raised einvn_4's rise slew to 3.03, 1.98 and 3.15, so the slow-slew region matters to the inverting drivers. In that trial ebufn_8 drew its region from another stream of the sample seed, because the region stood second in the list, and its rise slew came out at 1.07, 1.89 and 1.86 against 1.07, 1.05 and 1.97.

### All remedies together

With the model tree, the forms and the regions in one build, the same five arcs give the figures below. Every run was `guts run --cells CELL --arcs ARC --config FILE --build DIR --jobs 1` with the binary of commit 1092e74 (the merge of the three remedies), every transient from the cache, FILE as above with the remedies on. The kind that shipped is given where it is not the MLR.

| target | 4404 and 5505 | 4405 and 5506 | 4406 and 5507 |
|---|---|---|---|
| einvp_2 A to Z rise slew | 1.81 | 2.34 | 2.00 |
| einvp_2 A to Z fall delay | 1.12 | 1.02 | 1.30 |
| einvp_2 A to Z fall slew | 0.92 | 0.92 | 1.06 |
| einvn_4 A to Z rise slew | 1.90 | 1.97 | 1.79 |
| einvn_4 A to Z fall delay | 1.31 | 1.24 | 1.24 |
| einvn_4 A to Z fall slew | 1.16 | 1.07 | 1.03 |
| ebufn_8 A to Z rise slew | 0.81 (model tree) | 0.91 (model tree) | 1.00 (model tree, just over the bound, not written) |
| mux2_4 A0 to X rise slew | 1.05 | 0.89 | 1.03 |
| mux2_4 A1 to X rise slew | 1.17 | 0.99 | 0.77 (model tree) |
| mux2_4 A1 to X fall slew | 0.88 | 1.42 | 0.94 |

Together they bring ebufn_8's A to Z rise edge within the write rule under the first two seed pairs and to its edge under the third (1.00, rounded up from just over the bound, so not written), because the model tree follows the slowest-slew region that the sample now holds (the tree alone gave 1.31, 1.51 and 2.28, the region alone 1.07, 1.24 and 1.97). Under the default pair no other edge of these arcs crosses the bound. The rise slews of the inverting drivers stay at 1.8 to 2.3 times the bound under every pair and every remedy, and their fall delays at 1.0 to 1.3 times, so their A to Z edges are still left out. mux2_4's A0 and A1 rise edges pass under one and two of the three pairs, not under the default one.
