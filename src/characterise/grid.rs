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
