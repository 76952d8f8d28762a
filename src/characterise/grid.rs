use crate::liberty::Table;

/// Selection bound between lattice points: 2.5% or 1 ps, whichever is larger.
pub const SELECT_PCT: f64 = 2.5;
pub const SELECT_NS: f64 = 0.001;

/// Bound at the fixed points: 5% or 2 ps, whichever is larger.
pub const FIXED_PCT: f64 = 5.0;
pub const FIXED_NS: f64 = 0.002;

/// The kit's grid with every inner interval halved and the first and last intervals quartered,
/// because the delay bends most at the ends of the grid (slow inputs into small loads).
pub fn lattice(grid: &[f64]) -> Vec<f64> {
    let intervals = grid.len().saturating_sub(1);
    let mut points = Vec::with_capacity(grid.len() * 2 + 4);
    for (k, pair) in grid.windows(2).enumerate() {
        let parts = if k == 0 || k + 1 == intervals { 4 } else { 2 };
        for step in 0..parts {
            points.push(pair[0] + (pair[1] - pair[0]) * step as f64 / parts as f64);
        }
    }
    if let Some(last) = grid.last() {
        points.push(*last);
    }
    points
}

/// Positions of the kit's own points in the lattice.
pub fn kit_positions(grid: &[f64], lattice: &[f64]) -> Vec<usize> {
    grid.iter()
        .map(|g| lattice.iter().position(|x| x == g).expect("every kit point is on the lattice"))
        .collect()
}

/// One third of the way into the first and into the last interval.
pub fn fixed_points(grid: &[f64]) -> [f64; 2] {
    let n = grid.len();
    [
        grid[0] + (grid[1] - grid[0]) / 3.0,
        grid[n - 2] + (grid[n - 1] - grid[n - 2]) / 3.0,
    ]
}

/// A lattice interval is split where its middle may lie off the straight line between its ends
/// by more than this share of the selection bound.
pub const REFINE_SHARE: f64 = 0.5;

/// Rounds of splitting after the first lattice, each one more ngspice process per sweep.
pub const REFINE_ROUNDS: usize = 2;

/// The polynomial through the given points, at x.
fn lagrange(xs: &[f64], ys: &[f64], x: f64) -> f64 {
    let mut sum = 0.0;
    for (i, (xi, yi)) in xs.iter().zip(ys).enumerate() {
        let mut term = *yi;
        for (j, xj) in xs.iter().enumerate() {
            if j != i {
                term *= (x - xj) / (xi - xj);
            }
        }
        sum += term;
    }
    sum
}

/// How far the middle of interval k may lie off the straight line between its ends: of the cubic
/// through the ends and both neighbours and the two parabolas through the ends and one neighbour,
/// the largest deviation there. An axis of two points gives none.
pub fn midpoint_deviation(axis: &[f64], values: &[f64], k: usize) -> f64 {
    let middle = 0.5 * (axis[k] + axis[k + 1]);
    let line = 0.5 * (values[k] + values[k + 1]);
    let spans = [(k.checked_sub(1), k + 2), (k.checked_sub(1), k + 1), (Some(k), k + 2)];
    let mut worst: f64 = 0.0;
    for (first, last) in spans {
        let Some(first) = first else { continue };
        if last >= axis.len() {
            continue;
        }
        let deviation = lagrange(&axis[first..=last], &values[first..=last], middle) - line;
        if deviation.abs() > worst.abs() {
            worst = deviation;
        }
    }
    worst
}

/// Intervals of an axis whose middle may miss the selection bound on any line along it.
pub fn bent_intervals(axis: &[f64], lines: &[Vec<f64>]) -> Vec<bool> {
    let mut bent = vec![false; axis.len().saturating_sub(1)];
    for line in lines {
        for (k, flag) in bent.iter_mut().enumerate() {
            let middle = 0.5 * (line[k] + line[k + 1]);
            let deviation = midpoint_deviation(axis, line, k);
            if !(deviation.abs() <= REFINE_SHARE * allowed(middle, SELECT_PCT, SELECT_NS)) {
                *flag = true;
            }
        }
    }
    bent
}

/// The axis with the middle of every bent interval added.
pub fn split(axis: &[f64], bent: &[bool]) -> Vec<f64> {
    let mut points = Vec::with_capacity(axis.len() * 2);
    for (k, x) in axis.iter().enumerate() {
        points.push(*x);
        if bent.get(k).copied().unwrap_or(false) {
            points.push(0.5 * (x + axis[k + 1]));
        }
    }
    points
}

pub fn allowed(value: f64, pct: f64, floor: f64) -> f64 {
    (value.abs() * pct / 100.0).max(floor)
}

/// Largest ratio of error to allowed error over the lattice, for a chosen subset of indices.
fn worst_ratio(axis_1: &[f64], axis_2: &[f64], values: &[Vec<f64>], pick_1: &[usize], pick_2: &[usize]) -> f64 {
    let table = sub_table(axis_1, axis_2, values, pick_1, pick_2);
    let mut worst: f64 = 0.0;
    for (i, x) in axis_1.iter().enumerate() {
        for (j, y) in axis_2.iter().enumerate() {
            let error = (table.interpolate(*x, *y) - values[i][j]).abs();
            worst = worst.max(error / allowed(values[i][j], SELECT_PCT, SELECT_NS));
        }
    }
    worst
}

pub fn sub_table(axis_1: &[f64], axis_2: &[f64], values: &[Vec<f64>], pick_1: &[usize], pick_2: &[usize]) -> Table {
    Table {
        index_1: pick_1.iter().map(|&i| axis_1[i]).collect(),
        index_2: pick_2.iter().map(|&j| axis_2[j]).collect(),
        values: pick_1.iter().map(|&i| pick_2.iter().map(|&j| values[i][j]).collect()).collect(),
    }
}

/// Starts from the kit's grid and adds lattice indices, one at a time on the axis where it lowers
/// the worst error most, until every lattice point is met within the selection bound.
pub fn select(axis_1: &[f64], axis_2: &[f64], values: &[Vec<f64>], kit_1: &[usize], kit_2: &[usize]) -> (Vec<usize>, Vec<usize>, f64) {
    let mut pick_1: Vec<usize> = kit_1.to_vec();
    let mut pick_2: Vec<usize> = kit_2.to_vec();
    let mut worst = worst_ratio(axis_1, axis_2, values, &pick_1, &pick_2);

    while worst > 1.0 {
        let mut best: Option<(f64, usize, usize)> = None;
        for axis in 0..2 {
            let (picked, size) = if axis == 0 { (&pick_1, axis_1.len()) } else { (&pick_2, axis_2.len()) };
            for candidate in (0..size).filter(|k| !picked.contains(k)) {
                let mut trial_1 = pick_1.clone();
                let mut trial_2 = pick_2.clone();
                let trial = if axis == 0 { &mut trial_1 } else { &mut trial_2 };
                trial.push(candidate);
                trial.sort_unstable();
                let ratio = worst_ratio(axis_1, axis_2, values, &trial_1, &trial_2);
                if best.is_none_or(|(r, _, _)| ratio < r) {
                    best = Some((ratio, axis, candidate));
                }
            }
        }
        let Some((ratio, axis, candidate)) = best else { break };
        let target = if axis == 0 { &mut pick_1 } else { &mut pick_2 };
        target.push(candidate);
        target.sort_unstable();
        worst = ratio;
    }
    (pick_1, pick_2, worst)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn lattice_quarters_end_intervals_and_halves_the_rest() {
        assert_eq!(lattice(&[0.0, 4.0, 8.0, 16.0]), vec![0.0, 1.0, 2.0, 3.0, 4.0, 6.0, 8.0, 10.0, 12.0, 14.0, 16.0]);
        assert_eq!(lattice(&[0.0, 4.0]), vec![0.0, 1.0, 2.0, 3.0, 4.0]);
        let seven: Vec<f64> = (0..7).map(|k| k as f64).collect();
        assert_eq!(lattice(&seven).len(), 17);
        assert_eq!(kit_positions(&seven, &lattice(&seven)), vec![0, 4, 6, 8, 10, 12, 16]);
    }

    #[test]
    fn fixed_points_third_into_end_intervals() {
        let points = fixed_points(&[0.0, 3.0, 6.0, 12.0]);
        assert!((points[0] - 1.0).abs() < 1e-12);
        assert!((points[1] - 8.0).abs() < 1e-12);
    }

    #[test]
    fn allowed_takes_larger_bound() {
        assert!((allowed(0.010, 5.0, 0.002) - 0.002).abs() < 1e-15);
        assert!((allowed(1.0, 5.0, 0.002) - 0.05).abs() < 1e-15);
        assert!((allowed(-1.0, 5.0, 0.002) - 0.05).abs() < 1e-15);
    }

    #[test]
    fn midpoint_deviation_of_a_parabola_is_an_eighth_of_its_curvature() {
        let axis = [0.0, 1.0, 3.0, 4.0, 7.0];
        let parabola: Vec<f64> = axis.iter().map(|x| 2.0 * x * x + x + 1.0).collect();
        // 2 (h/2)^2 below the chord: h = 2 in interval 1
        assert!((midpoint_deviation(&axis, &parabola, 1) + 2.0).abs() < 1e-12);
        let line: Vec<f64> = axis.iter().map(|x| 3.0 * x - 1.0).collect();
        for k in 0..4 {
            assert!(midpoint_deviation(&axis, &line, k).abs() < 1e-12);
        }
        assert_eq!(midpoint_deviation(&[0.0, 1.0], &[0.0, 5.0], 0), 0.0);
    }

    #[test]
    fn midpoint_deviation_takes_the_larger_side_in_either_order() {
        // a kink beside interval 1 on one side only, then the same axis mirrored
        let axis = [0.0, 1.0, 2.0, 3.0];
        let left = [4.0, 0.0, 0.0, 0.0];
        let right = [0.0, 0.0, 0.0, 4.0];
        let from_left = midpoint_deviation(&axis, &left, 1);
        let from_right = midpoint_deviation(&axis, &right, 1);
        assert!((from_left - from_right).abs() < 1e-12, "{from_left} {from_right}");
        // the parabola through 0, 1 and 2 gives -0.5, the cubic -0.25
        assert!((from_left + 0.5).abs() < 1e-12, "{from_left}");
    }

    #[test]
    fn bent_intervals_are_split_at_their_middle() {
        let axis = [0.0, 1.0, 2.0, 3.0, 4.0];
        // a kink at 2 that bends intervals 1 and 2 by 1 ps at their middle
        let kink = |x: f64| 0.010 + 0.004 * (x - 2.0).abs();
        let lines = vec![axis.iter().map(|x| kink(*x)).collect::<Vec<f64>>(), axis.iter().map(|x| 0.5 + 0.01 * x).collect()];
        let bent = bent_intervals(&axis, &lines);
        assert_eq!(bent, vec![false, true, true, false]);
        assert_eq!(split(&axis, &bent), vec![0.0, 1.0, 1.5, 2.0, 2.5, 3.0, 4.0]);

        // just under and just over half the 1 ps floor
        let at = |deviation_ns: f64| bent_intervals(&[0.0, 1.0, 2.0], &[vec![0.01, 0.01 - deviation_ns * 4.0, 0.01]]);
        assert_eq!(at(0.000_499), vec![false, false]);
        assert_eq!(at(0.000_501), vec![true, true]);
    }

    #[test]
    fn linear_surface_keeps_kit_grid() {
        let grid = [0.0, 1.0, 2.0, 3.0];
        let axis: Vec<f64> = lattice(&grid);
        let kit = kit_positions(&grid, &axis);
        let values: Vec<Vec<f64>> = axis.iter().map(|x| axis.iter().map(|y| 1.0 + 2.0 * x + 3.0 * y).collect()).collect();
        let (p1, p2, worst) = select(&axis, &axis, &values, &kit, &kit);
        assert_eq!(p1, kit);
        assert_eq!(p2, kit);
        assert!(worst <= 1.0);
    }

    #[test]
    fn bend_adds_points_where_needed() {
        let grid = [0.0, 1.0, 2.0];
        let axis_1 = lattice(&grid);
        let axis_2 = lattice(&grid);
        let kit = kit_positions(&grid, &axis_1);
        // a sharp bend in axis 1 at 0.5 only
        let values: Vec<Vec<f64>> = axis_1
            .iter()
            .map(|x| axis_2.iter().map(|y| 1.0 + y + if *x <= 0.5 { 0.0 } else { 2.0 * (x - 0.5) }).collect())
            .collect();
        let (p1, p2, worst) = select(&axis_1, &axis_2, &values, &kit, &kit);
        assert!(p1.contains(&2), "axis 1 gains the bend point: {p1:?}");
        assert_eq!(p2, kit);
        assert!(worst <= 1.0);
    }
}
