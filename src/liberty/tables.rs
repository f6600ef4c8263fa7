// Table lookup and refinement

use super::Table;
use crate::bound::Bound;
use anyhow::{bail, ensure, Context, Result};

/// Relative slack at the ends of an index. A query computed from the end
/// values (a unit conversion, say) can land a rounding step outside them.
const RANGE_SLACK: f64 = 1e-9;

/// Refuses a table whose indices are empty, not finite or not strictly
/// increasing, or whose values do not match its indices.
pub fn check_table(table: &Table) -> Result<()> {
    // check both indices
    check_index("index_1", &table.index_1)?;
    check_index("index_2", &table.index_2)?;

    // match the values to them
    ensure!(
        table.values.len() == table.index_1.len(),
        "table has {} rows of values for {} index_1 points",
        table.values.len(),
        table.index_1.len()
    );
    for (row, values) in table.values.iter().enumerate() {
        ensure!(
            values.len() == table.index_2.len(),
            "table row {} has {} values for {} index_2 points",
            row,
            values.len(),
            table.index_2.len()
        );
        if let Some(column) = values.iter().position(|value| !value.is_finite()) {
            bail!("table value at row {row}, column {column} is not a finite number");
        }
    }
    Ok(())
}

fn check_index(name: &str, index: &[f64]) -> Result<()> {
    ensure!(!index.is_empty(), "table {name} is empty");
    if let Some(position) = index.iter().position(|value| !value.is_finite()) {
        bail!("table {name} point {position} is not a finite number");
    }
    if let Some(position) = index.windows(2).position(|pair| pair[1] <= pair[0]) {
        bail!("table {name} is not strictly increasing ({} then {})", index[position], index[position + 1]);
    }
    Ok(())
}

/// Lower point of the interval that holds x and the fraction of the way
/// through it. A one-point axis gives (0, 0.0).
fn locate(name: &str, index: &[f64], x: f64) -> Result<(usize, f64)> {
    // refuse a point outside
    let first = index[0];
    let last = index[index.len() - 1];
    let slack = RANGE_SLACK * first.abs().max(last.abs());
    ensure!(
        x.is_finite() && x >= first - slack && x <= last + slack,
        "{name} value {x} is outside the table range {first} to {last}"
    );
    if index.len() == 1 {
        return Ok((0, 0.0));
    }

    // find the interval
    let x = x.clamp(first, last);
    let lower = index.partition_point(|&point| point <= x).saturating_sub(1).min(index.len() - 2);
    let fraction = (x - index[lower]) / (index[lower + 1] - index[lower]);
    Ok((lower, fraction))
}

/// Bilinear interpolation in the index values, index_1 being the first axis.
pub fn interpolate(table: &Table, x1: f64, x2: f64) -> Result<f64> {
    check_table(table)?;
    // locate the point
    let (row, t) = locate("index_1", &table.index_1, x1)?;
    let (column, u) = locate("index_2", &table.index_2, x2)?;

    // gather the cell corners
    let next_row = (row + 1).min(table.index_1.len() - 1);
    let next_column = (column + 1).min(table.index_2.len() - 1);
    let v00 = table.values[row][column];
    let v01 = table.values[row][next_column];
    let v10 = table.values[next_row][column];
    let v11 = table.values[next_row][next_column];

    // blend the four corners
    Ok((1.0 - t) * (1.0 - u) * v00 + (1.0 - t) * u * v01 + t * (1.0 - u) * v10 + t * u * v11)
}

/// Centre of cell (i, j), the geometric means of its bounding index values.
///
/// # Panics
/// When the cell is not in the table or its bounds are not positive.
pub fn cell_centre(table: &Table, i: usize, j: usize) -> (f64, f64) {
    assert!(
        i + 1 < table.index_1.len() && j + 1 < table.index_2.len(),
        "cell ({i}, {j}) is outside a table of {} by {} points",
        table.index_1.len(),
        table.index_2.len()
    );
    (geometric_mean(table.index_1[i], table.index_1[i + 1]), geometric_mean(table.index_2[j], table.index_2[j + 1]))
}

fn geometric_mean(low: f64, high: f64) -> f64 {
    assert!(low > 0.0 && high > 0.0, "geometric mean of {low} and {high} needs positive values");
    (low * high).sqrt()
}

/// Interior grid point where the slope changes the most along either axis.
/// A point counts as interior along an axis when it has neighbours on both
/// sides along that axis. The change is |s2 - s1| / max(|s1|, |s2|), the
/// slopes taken in the index values. Ties go to the first point in row order.
///
/// # Panics
/// When the table fails `check_table`.
pub fn sharpest_bend(table: &Table) -> Option<(usize, usize)> {
    // refuse a malformed table
    if let Err(error) = check_table(table) {
        panic!("sharpest_bend on a malformed table: {error:#}");
    }

    // scan every grid point
    let rows = table.index_1.len();
    let columns = table.index_2.len();
    let mut sharpest: Option<((usize, usize), f64)> = None;

    for i in 0..rows {
        for j in 0..columns {
            // measure the bend along index_1
            let mut change = 0.0_f64;
            let mut interior = false;
            if i > 0 && i + 1 < rows {
                interior = true;
                let x = &table.index_1;
                let before = (table.values[i][j] - table.values[i - 1][j]) / (x[i] - x[i - 1]);
                let after = (table.values[i + 1][j] - table.values[i][j]) / (x[i + 1] - x[i]);
                change = change.max(slope_change(before, after));
            }

            // measure the bend along index_2
            if j > 0 && j + 1 < columns {
                interior = true;
                let x = &table.index_2;
                let row = &table.values[i];
                let before = (row[j] - row[j - 1]) / (x[j] - x[j - 1]);
                let after = (row[j + 1] - row[j]) / (x[j + 1] - x[j]);
                change = change.max(slope_change(before, after));
            }

            // keep the sharpest interior point
            if interior && sharpest.is_none_or(|(_, best)| change > best) {
                sharpest = Some(((i, j), change));
            }
        }
    }
    sharpest.map(|(point, _)| point)
}

fn slope_change(before: f64, after: f64) -> f64 {
    let scale = before.abs().max(after.abs());
    if scale == 0.0 {
        0.0
    } else {
        (after - before).abs() / scale
    }
}

/// Builds a table on the given grid from the model and splits cells until
/// every cell centre is within the tolerance of the model. Each failing cell
/// is split at the geometric midpoint of the axis whose edge midpoints miss
/// the model by more, both axes on a tie. Fails when an axis would exceed
/// max_points or the model fails.
pub fn refine(
    index_1: Vec<f64>,
    index_2: Vec<f64>,
    model: &dyn Fn(f64, f64) -> Result<f64>,
    tolerance: Bound,
    max_points: usize,
    template: &str,
) -> Result<Table> {
    // check tolerance and starting grid
    ensure!(
        tolerance.relative >= 0.0
            && tolerance.absolute >= 0.0
            && tolerance.relative.is_finite()
            && tolerance.absolute.is_finite(),
        "tolerance {tolerance:?} must be finite and not negative"
    );
    check_index("index_1", &index_1)?;
    check_index("index_2", &index_2)?;
    ensure!(
        index_1.len() >= 2 && index_2.len() >= 2,
        "refinement needs at least two points on each axis, got {} by {}",
        index_1.len(),
        index_2.len()
    );
    ensure!(
        index_1[0] > 0.0 && index_2[0] > 0.0,
        "refinement splits cells at geometric midpoints, so every index value must be positive"
    );
    ensure!(
        index_1.len() <= max_points && index_2.len() <= max_points,
        "starting grid of {} by {} points already exceeds {max_points} points on an axis",
        index_1.len(),
        index_2.len()
    );

    // check every model value
    let evaluate = |x1: f64, x2: f64| -> Result<f64> {
        let value = model(x1, x2).with_context(|| format!("model failed at index_1 {x1}, index_2 {x2}"))?;
        ensure!(value.is_finite(), "model gave {value} at index_1 {x1}, index_2 {x2}");
        Ok(value)
    };

    // fill the starting grid
    let mut values = Vec::with_capacity(index_1.len());
    for &x1 in &index_1 {
        let row = index_2.iter().map(|&x2| evaluate(x1, x2)).collect::<Result<Vec<_>>>()?;
        values.push(row);
    }
    let mut table = Table { template: template.to_string(), index_1, index_2, values };

    loop {
        // find the failing cells
        let mut split_1 = vec![false; table.index_1.len() - 1];
        let mut split_2 = vec![false; table.index_2.len() - 1];
        let mut failing = 0;
        for i in 0..table.index_1.len() - 1 {
            for j in 0..table.index_2.len() - 1 {
                let (c1, c2) = cell_centre(&table, i, j);
                if tolerance.passes(interpolate(&table, c1, c2)?, evaluate(c1, c2)?) {
                    continue;
                }
                failing += 1;

                // compare the edge midpoints
                let x1 = &table.index_1;
                let x2 = &table.index_2;
                let mut miss_1 = 0.0_f64;
                for &edge in &[x2[j], x2[j + 1]] {
                    miss_1 = miss_1.max((interpolate(&table, c1, edge)? - evaluate(c1, edge)?).abs());
                }
                let mut miss_2 = 0.0_f64;
                for &edge in &[x1[i], x1[i + 1]] {
                    miss_2 = miss_2.max((interpolate(&table, edge, c2)? - evaluate(edge, c2)?).abs());
                }
                if miss_1 >= miss_2 {
                    split_1[i] = true;
                }
                if miss_2 >= miss_1 {
                    split_2[j] = true;
                }
            }
        }

        // stop when every cell passes
        if failing == 0 {
            return Ok(table);
        }

        // count the midpoints
        let added_1 = split_1.iter().filter(|&&split| split).count();
        let added_2 = split_2.iter().filter(|&&split| split).count();

        // refuse growth past max_points
        for (name, length, added) in
            [("index_1", table.index_1.len(), added_1), ("index_2", table.index_2.len(), added_2)]
        {
            ensure!(
                length + added <= max_points,
                "{failing} cells still miss the model, and splitting them would give {name} {} points, above the limit of {max_points}",
                length + added
            );
        }

        // insert the midpoints
        let index_1 = split_index(&table.index_1, &split_1)?;
        let index_2 = split_index(&table.index_2, &split_2)?;

        // evaluate only the new points
        let mut values = Vec::with_capacity(index_1.len());
        for &x1 in &index_1 {
            let old_row = table.index_1.iter().position(|&point| point == x1);
            let mut row = Vec::with_capacity(index_2.len());
            for &x2 in &index_2 {
                let old_column = table.index_2.iter().position(|&point| point == x2);
                let value = match (old_row, old_column) {
                    (Some(r), Some(c)) => table.values[r][c],
                    _ => evaluate(x1, x2)?,
                };
                row.push(value);
            }
            values.push(row);
        }

        // adopt the new grid
        table.index_1 = index_1;
        table.index_2 = index_2;
        table.values = values;
    }
}

fn split_index(index: &[f64], split: &[bool]) -> Result<Vec<f64>> {
    let mut result = Vec::with_capacity(index.len() + split.len());
    // insert each midpoint
    for (k, &point) in index.iter().enumerate() {
        result.push(point);
        if k < split.len() && split[k] {
            let middle = geometric_mean(point, index[k + 1]);
            ensure!(
                middle > point && middle < index[k + 1],
                "interval {point} to {} is too narrow to split",
                index[k + 1]
            );
            result.push(middle);
        }
    }
    Ok(result)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table(index_1: Vec<f64>, index_2: Vec<f64>, values: Vec<Vec<f64>>) -> Table {
        Table { template: "test".to_string(), index_1, index_2, values }
    }

    // Corners all differ and the surface is not a plane.
    fn sample() -> Table {
        table(
            vec![0.01, 0.1, 1.0],
            vec![0.002, 0.01, 0.05],
            vec![vec![1.0, 2.0, 7.0], vec![3.0, 5.0, 11.0], vec![4.0, 9.0, 20.0]],
        )
    }

    fn assert_close(value: f64, expected: f64) {
        assert!((value - expected).abs() <= 1e-12 * expected.abs().max(1.0), "got {value}, expected {expected}");
    }

    #[test]
    fn interpolates_inside_first_cell() {
        println!("interpolation inside cell (0, 0)");
        // t = (0.04 - 0.01) / 0.09 = 1/3, u = (0.004 - 0.002) / 0.008 = 1/4
        // (2/3)(3/4)1 + (2/3)(1/4)2 + (1/3)(3/4)3 + (1/3)(1/4)5 = 0.5 + 1/3 + 0.75 + 5/12 = 2.0
        assert_close(interpolate(&sample(), 0.04, 0.004).unwrap(), 2.0);
    }

    #[test]
    fn interpolates_in_last_interval_of_both_axes() {
        println!("interpolation inside cell (1, 1)");
        // t = (0.55 - 0.1) / 0.9 = 1/2, u = (0.04 - 0.01) / 0.04 = 3/4
        // (1/2)(1/4)5 + (1/2)(3/4)11 + (1/2)(1/4)9 + (1/2)(3/4)20 = 0.625 + 4.125 + 1.125 + 7.5 = 13.375
        assert_close(interpolate(&sample(), 0.55, 0.04).unwrap(), 13.375);
    }

    #[test]
    fn returns_grid_values_on_grid_points() {
        println!("interpolation on grid points");
        let sample = sample();
        for (i, &x1) in sample.index_1.iter().enumerate() {
            for (j, &x2) in sample.index_2.iter().enumerate() {
                assert_eq!(interpolate(&sample, x1, x2).unwrap(), sample.values[i][j]);
            }
        }
    }

    #[test]
    fn accepts_one_point_axis() {
        println!("interpolation with a one-point index_1");
        let single = table(vec![0.1], vec![0.002, 0.01], vec![vec![3.0, 7.0]]);
        // u = 1/2
        assert_close(interpolate(&single, 0.1, 0.006).unwrap(), 5.0);
        assert!(interpolate(&single, 0.1 * (1.0 + 1e-6), 0.006).is_err());

        println!("interpolation with a one-point index_2");
        let single = table(vec![0.01, 0.1], vec![0.002], vec![vec![3.0], vec![12.0]]);
        // t = 2/9
        assert_close(interpolate(&single, 0.03, 0.002).unwrap(), 5.0);
        assert!(interpolate(&single, 0.03, 0.0021).is_err());
    }

    #[test]
    fn refuses_points_outside_range() {
        println!("interpolation outside the range");
        let sample = sample();
        let cases = [(0.0099, 0.01), (1.01, 0.01), (0.1, 0.0019), (0.1, 0.051), (f64::NAN, 0.01)];
        for (x1, x2) in cases {
            let error = interpolate(&sample, x1, x2).unwrap_err().to_string();
            assert!(error.contains("outside the table range"), "{x1}, {x2}: {error}");
        }

        // step just inside the slack
        assert_close(interpolate(&sample, 1.0 * (1.0 + 1e-10), 0.05).unwrap(), 20.0);
        assert_close(interpolate(&sample, 0.01 * (1.0 - 1e-10), 0.002).unwrap(), 1.0);
    }

    #[test]
    fn refuses_garbled_tables() {
        println!("garbled tables");
        // spoil a copy each way
        let mut short_row = sample();
        short_row.values[2].pop();
        let mut missing_row = sample();
        missing_row.values.pop();
        let mut unordered = sample();
        unordered.index_1 = vec![0.01, 1.0, 0.1];
        let mut repeated = sample();
        repeated.index_2 = vec![0.002, 0.002, 0.05];
        let mut empty = sample();
        empty.index_2.clear();
        let mut not_a_number = sample();
        not_a_number.values[1][1] = f64::NAN;

        // refuse each one
        for (name, garbled, expected) in [
            ("short row", short_row, "row 2 has 2 values"),
            ("missing row", missing_row, "2 rows of values"),
            ("unordered", unordered, "not strictly increasing"),
            ("repeated", repeated, "not strictly increasing"),
            ("empty", empty, "index_2 is empty"),
            ("not a number", not_a_number, "not a finite number"),
        ] {
            let error = interpolate(&garbled, 0.1, 0.01).unwrap_err().to_string();
            assert!(error.contains(expected), "{name}: {error}");
        }
    }

    #[test]
    fn centre_is_geometric_mean() {
        println!("cell centre");
        let (c1, c2) = cell_centre(&sample(), 1, 0);
        assert_close(c1, (0.1_f64 * 1.0).sqrt());
        assert_close(c2, (0.002_f64 * 0.01).sqrt());
    }

    fn all_centres_pass(table: &Table, model: &dyn Fn(f64, f64) -> Result<f64>, tolerance: Bound) -> bool {
        (0..table.index_1.len() - 1).all(|i| {
            (0..table.index_2.len() - 1).all(|j| {
                let (c1, c2) = cell_centre(table, i, j);
                tolerance.passes(interpolate(table, c1, c2).unwrap(), model(c1, c2).unwrap())
            })
        })
    }

    // Points added inside each interval of the starting index.
    fn added_per_interval(start: &[f64], refined: &[f64]) -> Vec<usize> {
        start.windows(2).map(|pair| refined.iter().filter(|&&x| x > pair[0] && x < pair[1]).count()).collect()
    }

    #[test]
    fn refinement_gathers_points_at_a_bend() {
        println!("refinement of a surface bent along index_2");
        let bend = 0.013_f64;
        let model = move |x1: f64, x2: f64| -> Result<f64> { Ok(x1 + (x2.ln() - bend.ln()).abs()) };
        let index_1 = vec![0.01, 0.1, 1.0];
        let index_2 = vec![0.001, 0.004, 0.016, 0.064];
        let tolerance = Bound { relative: 0.01, absolute: 0.0 };
        let refined = refine(index_1.clone(), index_2.clone(), &model, tolerance, 100, "guts").unwrap();
        let added = added_per_interval(&index_2, &refined.index_2);
        println!(
            "  index_2 grew from {} to {} points, added per interval {:?}",
            index_2.len(),
            refined.index_2.len(),
            added
        );

        // The bend sits in the middle interval, which must gain the most.
        assert_eq!(refined.index_1, index_1);
        assert!(added[1] > added[0] && added[1] > added[2], "{added:?}");
        assert!(all_centres_pass(&refined, &model, tolerance));
        assert_eq!(refined.template, "guts");
    }

    #[test]
    fn refinement_stays_at_a_kink_of_a_piecewise_plane() {
        println!("refinement of a piecewise plane kinked along index_2");
        let model = |x1: f64, x2: f64| -> Result<f64> { Ok(1.0 + x1 + 20.0 * (x2 - 0.013).abs()) };
        let index_1 = vec![0.01, 0.1, 1.0];
        let index_2 = vec![0.001, 0.004, 0.016, 0.064];
        let tolerance = Bound { relative: 0.001, absolute: 0.0 };
        let refined = refine(index_1.clone(), index_2.clone(), &model, tolerance, 100, "guts").unwrap();
        let added = added_per_interval(&index_2, &refined.index_2);
        println!("  added per interval {added:?}");

        // Only the interval that holds the kink can miss.
        assert_eq!(refined.index_1, index_1);
        assert_eq!(added[0], 0);
        assert_eq!(added[2], 0);
        assert!(added[1] >= 2, "{added:?}");
        assert!(all_centres_pass(&refined, &model, tolerance));
    }

    #[test]
    fn refinement_of_a_bend_along_index_1() {
        println!("refinement of a surface bent along index_1");
        let bend = 0.13_f64;
        let model = move |x1: f64, x2: f64| -> Result<f64> { Ok(x2 + (x1.ln() - bend.ln()).abs()) };
        let index_1 = vec![0.01, 0.05, 0.5, 1.5];
        let index_2 = vec![0.002, 0.02, 0.2];
        let tolerance = Bound { relative: 0.01, absolute: 0.0 };
        let refined = refine(index_1.clone(), index_2.clone(), &model, tolerance, 100, "guts").unwrap();
        let added = added_per_interval(&index_1, &refined.index_1);
        println!("  index_1 grew to {} points, added per interval {:?}", refined.index_1.len(), added);

        assert_eq!(refined.index_2, index_2);
        assert!(added[1] > added[0] && added[1] > added[2], "{added:?}");
        assert!(all_centres_pass(&refined, &model, tolerance));
    }

    #[test]
    fn refinement_leaves_a_plane_alone() {
        println!("refinement of a plane");
        let model = |x1: f64, x2: f64| -> Result<f64> { Ok(0.02 + 3.0 * x1 - 7.0 * x2) };
        let index_1 = vec![0.01, 0.1, 1.0];
        let index_2 = vec![0.002, 0.01, 0.05];
        let tolerance = Bound { relative: 1e-9, absolute: 1e-12 };
        let refined = refine(index_1.clone(), index_2.clone(), &model, tolerance, 3, "guts").unwrap();
        assert_eq!(refined.index_1, index_1);
        assert_eq!(refined.index_2, index_2);
        assert_close(refined.values[2][1], 0.02 + 3.0 - 0.07);
    }

    #[test]
    fn refinement_fails_when_the_model_fails() {
        println!("refinement with a failing model");
        let model = |x1: f64, x2: f64| -> Result<f64> {
            ensure!(x1 < 0.5, "model refuses slew {x1}");
            Ok(x1 * x2)
        };
        let error = refine(
            vec![0.01, 0.1, 1.0],
            vec![0.002, 0.01],
            &model,
            Bound { relative: 0.01, absolute: 0.0 },
            10,
            "guts",
        )
        .unwrap_err();
        let message = format!("{error:#}");
        assert!(message.contains("model failed at index_1 1") && message.contains("model refuses slew"), "{message}");

        // fail on a NaN value
        let model = |_: f64, x2: f64| -> Result<f64> { Ok(if x2 > 0.005 { f64::NAN } else { x2 }) };
        assert!(refine(
            vec![0.01, 0.1],
            vec![0.002, 0.01],
            &model,
            Bound { relative: 0.01, absolute: 0.0 },
            10,
            "guts"
        )
        .is_err());
    }

    #[test]
    fn refinement_stops_at_max_points() {
        println!("refinement past max_points");
        let model = |x1: f64, x2: f64| -> Result<f64> { Ok(x1 + (x2.ln() - 0.013_f64.ln()).abs()) };
        let tolerance = Bound { relative: 0.01, absolute: 0.0 };
        let index_2 = vec![0.001, 0.004, 0.016, 0.064];

        // allow one point too few
        let needed = refine(vec![0.01, 1.0], index_2.clone(), &model, tolerance, 100, "guts").unwrap().index_2.len();
        assert!(needed > 4);
        assert!(refine(vec![0.01, 1.0], index_2.clone(), &model, tolerance, needed, "guts").is_ok());
        let error = refine(vec![0.01, 1.0], index_2, &model, tolerance, needed - 1, "guts").unwrap_err().to_string();
        assert!(error.contains("above the limit"), "{error}");

        // refuse an oversized starting grid
        assert!(refine(vec![0.01, 0.1, 1.0], vec![0.002, 0.01], &model, tolerance, 2, "guts").is_err());
    }

    #[test]
    fn refinement_refuses_bad_grids() {
        println!("refinement of bad grids and tolerances");
        let model = |x1: f64, x2: f64| -> Result<f64> { Ok(x1 + x2) };
        let tolerance = Bound { relative: 0.01, absolute: 0.0 };
        let refuse = |index_1: Vec<f64>, tolerance: Bound, expected: &str| {
            let error = refine(index_1, vec![0.002, 0.01], &model, tolerance, 10, "guts").unwrap_err().to_string();
            assert!(error.contains(expected), "{error}");
        };
        refuse(vec![0.0, 1.0], tolerance, "must be positive");
        refuse(vec![0.1], tolerance, "at least two points");
        refuse(vec![0.1, 0.01], tolerance, "not strictly increasing");
        let negative = Bound { relative: -0.01, absolute: 0.0 };
        refuse(vec![0.01, 0.1], negative, "not negative");
    }

    #[test]
    fn bend_along_index_1() {
        println!("sharpest bend along index_1");
        // Linear in x1 up to row 2 and flat after it, plus a plane in x2.
        let index_1 = vec![0.1, 0.2, 0.4, 0.8, 1.6];
        let index_2 = vec![0.01, 0.02, 0.03];
        let values =
            index_1.iter().map(|&x1: &f64| index_2.iter().map(|&x2| x1.min(0.4) + 5.0 * x2).collect()).collect();
        // Every column bends alike, and only the row is fixed.
        let (row, _) = sharpest_bend(&table(index_1, index_2, values)).unwrap();
        assert_eq!(row, 2);
    }

    #[test]
    fn bend_along_index_2() {
        println!("sharpest bend along index_2");
        let index_1 = vec![0.1, 0.2, 0.4];
        let index_2 = vec![0.01, 0.02, 0.04, 0.08, 0.16];
        let values =
            index_1.iter().map(|&x1| index_2.iter().map(|&x2: &f64| x1 + (x2 - 0.08).abs()).collect()).collect();
        // Every row bends alike, and only the column is fixed.
        let (_, column) = sharpest_bend(&table(index_1, index_2, values)).unwrap();
        assert_eq!(column, 3);
    }

    #[test]
    fn sharper_of_two_bends_wins_in_either_order() {
        println!("unequal bends in both orders");
        let index_1 = vec![0.1, 0.2];
        let index_2 = vec![1.0, 2.0, 3.0, 4.0, 5.0, 6.0];
        // Slopes 1, 1, 0.5, 0.5, 0 give a bend of 0.5 at column 2 and 1 at column 4.
        let mild_first = vec![vec![0.0, 1.0, 2.0, 2.5, 3.0, 3.0]; 2];
        assert_eq!(sharpest_bend(&table(index_1.clone(), index_2.clone(), mild_first)), Some((0, 4)));
        // Slopes 0, 1, 1, 0.5, 0.5 give a bend of 1 at column 1 and 0.5 at column 3.
        let sharp_first = vec![vec![0.0, 0.0, 1.0, 2.0, 2.5, 3.0]; 2];
        assert_eq!(sharpest_bend(&table(index_1, index_2, sharp_first)), Some((0, 1)));

        // bend both axes, index_1 more
        let index_1 = vec![1.0, 2.0, 3.0];
        let index_2 = vec![1.0, 2.0, 3.0];
        let values = vec![vec![0.0, 1.0, 1.5], vec![1.0, 2.0, 2.5], vec![1.0, 2.0, 2.5]];
        assert_eq!(sharpest_bend(&table(index_1.clone(), index_2.clone(), values)), Some((1, 0)));

        // bend index_2 more
        let values = vec![vec![0.0, 1.0, 1.0], vec![0.5, 1.5, 1.5], vec![0.75, 1.75, 1.75]];
        assert_eq!(sharpest_bend(&table(index_1, index_2, values)), Some((0, 1)));
    }

    #[test]
    fn no_bend_without_interior_points() {
        println!("sharpest bend of a 2 by 2 table");
        let corners = table(vec![0.1, 0.2], vec![0.01, 0.02], vec![vec![1.0, 2.0], vec![3.0, 5.0]]);
        assert_eq!(sharpest_bend(&corners), None);
    }

    #[test]
    #[should_panic(expected = "malformed table")]
    fn bend_of_garbled_table_panics() {
        println!("bend of garbled table panics");
        let mut garbled = sample();
        garbled.values[0].pop();
        sharpest_bend(&garbled);
    }
}
