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

The mixed family exists because delays and slews grow nearly linearly with load and, at slow inputs, with the input ramp, which polynomials in the logarithms follow poorly. Fitting the value rather than its logarithm also takes delays that cross zero at slow slews without a shift, and the weights make the least squares follow the bound that the candidates are judged by. Supply and temperature powers stop at 4 and 5, because the sample holds five supplies and six temperatures.

Each candidate is ranked by the worse of two ratios to the write bound (3 % or 1.2 ps, whichever is larger): its worst out-of-fold error, and its worst error on the selection points when fitted on the training and validation sets. The least ratio wins, then the fewer terms. The selection points are 48 points a testbench drawn by one seed over the fitted range, 16 of them on its faces. They never enter a fit. The acceptance points that `guts check unseen` simulates are drawn by another seed and are read by nothing else, so the gate judges the models on points that had no part in choosing them.

An arc is written to Liberty only if each of its four models stays within 3 % or 1.2 ps on the out-of-fold, test and selection points. An arc that misses is left out of the Liberty and listed in `signoff/pending` with its worst ratio. Its cell is still written for the arcs that pass, but carries `dont_use : true` and a comment naming each left-out arc and its worst ratio. OpenSTA drops every path through a missing arc without a word, and a synthesis tool would otherwise pick the incomplete cell.

## Sample

Every arc is simulated at the same kinds of points. The counts below are those of one arc and one side state; mux2_4's A0 and A1 arcs have two side states each.

| part | points |
|---|---|
| the shipped 7 x 7 grid at 1.80 V and 25 C and at the four corners of the supply (1.60 V, 1.95 V) and temperature (-25 C, 100 C) range | 245 |
| at each of 30 conditions (1.60, 1.70, 1.80, 1.90 and 1.95 V by -25, 0, 25, 50, 75 and 100 C): the four corners of the slew and load plane, one point on each of its edges, and 16 points drawn in log space with the arcsine density, which places more of them near the ends; points that repeat a grid point are dropped | 700 |
| selection points | 48 |

The external loads of a tri-state output are the shipped power-table index_2 (0.5 fF to 76.0 fF for ebufn_1), those of mux2_4 its timing index_2 (0.5 fF to 536.5 fF). The slews span the shipped index_1, 0.01 ns to 1.5 ns. The sample of both cells is 7,944 transients, and the pin capacitances take 18 more.

## Basis study

The sample and the candidates were settled by a sequence of `guts run` on both cells while this release was developed. The table gives, for each arc, the worst ratio to the write bound of the chosen models (at most 1 is written). Only the last row can be made again from the repository, at the commit that adds this file. The earlier rows are the figures that those runs printed, with the configuration each one had.

| sample and candidates | ebufn_1 A to Z | ebufn_1 TE_B to Z enable | mux2_4 A0 to X | mux2_4 A1 to X | mux2_4 S to X positive | mux2_4 S to X negative |
|---|---|---|---|---|---|---|
| 10 points a condition drawn uniformly in log space; polynomial, separable and hat families on the logarithm | 4.96 | 20.63 | 4.14 | 4.60 | 3.46 | 0.92 |
| 10 points drawn with the arcsine density; mixed family added | 3.30 | 9.82 | 3.02 | 4.99 | 1.80 | 0.58 |
| the four plane corners and 12 drawn points a condition; ranking by out-of-fold and selection points | 0.78 | 1.98 | 1.86 | 1.91 | 1.16 | 0.23 |
| 4 corners, 4 edge points and 8 drawn points a condition | 1.17 | 2.34 | 1.69 | 1.99 | 1.19 | 0.23 |
| 4 corners, 4 edge points and 16 drawn points a condition (this release) | 0.70 | 1.28 | 1.08 | 1.13 | 0.74 | 0.23 |

One more trial used the same 16 slew and load pairs at every condition. Its out-of-fold and test figures were good, but its selection figures reached 21 %, because a basis with many terms can fit the shared pairs exactly and swing between them, where only unseen points see it. It was dropped, and the ranking by selection points was added to catch the same effect in any sample.

In the last run the mixed family wins every target, and `build/report/fit.md` prints the best score of each family for each target. On ebufn_1's targets the separable family comes nearest (0.78 to 7.15, against 0.23 to 1.28 for the mixed family), and the hat family is furthest (3.9 to 21.8), because bilinear interpolation between the shipped grid points in log space does not follow the curvature between them.

## Figures of this release

The figures below come from `guts run` on the embedded default at the commit that adds this file, and are stored in `models/*/cell.json`. The worst errors are relative to the measured value. Where the value is small, the 1.2 ps part of the bound decides, so a large percentage can still be within the bound (the enable rise delay crosses zero at slow enable slews and small loads).

| cell | target | terms | out-of-fold worst % | test worst % | selection worst % | worst / bound | written |
|---|---|---|---|---|---|---|---|
| ebufn_1 | A to Z rise delay | 210 | 1.57 | 0.47 | 0.21 | 0.52 | yes |
| ebufn_1 | A to Z rise slew | 210 | 2.09 | 1.08 | 0.46 | 0.70 | yes |
| ebufn_1 | A to Z fall delay | 210 | 0.68 | 0.40 | 0.40 | 0.23 | yes |
| ebufn_1 | A to Z fall slew | 195 | 2.39 | 1.36 | 1.95 | 0.65 | yes |
| ebufn_1 | TE_B to Z enable rise delay | 140 | 6.66 | 1.34 | 1.03 | 1.28 | no |
| ebufn_1 | TE_B to Z enable rise slew | 210 | 1.85 | 1.72 | 1.13 | 0.62 | no (arc left out) |
| ebufn_1 | TE_B to Z enable fall delay | 195 | 0.79 | 1.07 | 0.44 | 0.32 | no (arc left out) |
| ebufn_1 | TE_B to Z enable fall slew | 210 | 1.42 | 1.04 | 0.73 | 0.34 | no (arc left out) |
| mux2_4 | A0 to X rise delay | 210 | 0.56 | 0.28 | 0.40 | 0.19 | no (arc left out) |
| mux2_4 | A0 to X rise slew | 210 | 3.77 | 2.23 | 1.43 | 1.08 | no |
| mux2_4 | A0 to X fall delay | 195 | 0.61 | 0.54 | 0.36 | 0.20 | no (arc left out) |
| mux2_4 | A0 to X fall slew | 210 | 2.70 | 3.09 | 1.67 | 1.03 | no |
| mux2_4 | A1 to X rise delay | 210 | 0.52 | 0.39 | 0.27 | 0.17 | no (arc left out) |
| mux2_4 | A1 to X rise slew | 210 | 3.39 | 2.29 | 1.34 | 1.13 | no |
| mux2_4 | A1 to X fall delay | 195 | 0.76 | 0.48 | 0.29 | 0.25 | no (arc left out) |
| mux2_4 | A1 to X fall slew | 210 | 2.79 | 3.10 | 2.14 | 1.03 | no |
| mux2_4 | S to X positive rise delay | 210 | 0.51 | 0.23 | 0.16 | 0.17 | yes |
| mux2_4 | S to X positive rise slew | 195 | 3.51 | 2.20 | 1.61 | 0.74 | yes |
| mux2_4 | S to X positive fall delay | 210 | 0.44 | 0.32 | 0.26 | 0.15 | yes |
| mux2_4 | S to X positive fall slew | 195 | 1.54 | 1.70 | 1.14 | 0.57 | yes |
| mux2_4 | S to X negative rise delay | 210 | 0.51 | 0.26 | 0.19 | 0.17 | yes |
| mux2_4 | S to X negative rise slew | 210 | 0.40 | 0.33 | 0.17 | 0.06 | yes |
| mux2_4 | S to X negative fall delay | 195 | 0.36 | 0.39 | 0.28 | 0.13 | yes |
| mux2_4 | S to X negative fall slew | 195 | 0.59 | 0.37 | 0.27 | 0.20 | yes |

The misses sit at the edges of the range. The mux2_4 A0 and A1 slews miss at slow input slews in the 1.95 V, 100 C corner, where the output slew turns from following the load to following the input ramp, and the enable rise delay misses where it crosses zero, at slow enable slews and loads under 1 fF. A denser sample near those edges is the next thing to try, then a basis that follows the input ramp's share of the slew.
