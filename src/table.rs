use anyhow::{bail, Result};

/// Two-axis table, values[i][j] at (index_1[i], index_2[j]).
#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl Table {
    pub fn new(index_1: Vec<f64>, index_2: Vec<f64>, values: Vec<Vec<f64>>) -> Result<Table> {
        for index in [&index_1, &index_2] {
            if index.len() < 2 {
                bail!("an index needs two points or more");
            }
            if index.windows(2).any(|pair| !(pair[1] > pair[0])) {
                bail!("index {index:?} is not strictly increasing");
            }
        }
        if values.len() != index_1.len() || values.iter().any(|row| row.len() != index_2.len()) {
            bail!("table values do not match the {}x{} index", index_1.len(), index_2.len());
        }
        if values.iter().flatten().any(|v| !v.is_finite()) {
            bail!("table holds a value that is not finite");
        }
        Ok(Table { index_1, index_2, values })
    }

    /// Bilinear interpolation as OpenSTA does it: inside the grid between the
    /// four neighbours, and linear extrapolation from the edge interval outside.
    pub fn lookup(&self, x1: f64, x2: f64) -> f64 {
        let (i, u) = locate(&self.index_1, x1);
        let (j, v) = locate(&self.index_2, x2);
        let y00 = self.values[i][j];
        let y01 = self.values[i][j + 1];
        let y10 = self.values[i + 1][j];
        let y11 = self.values[i + 1][j + 1];
        (1.0 - u) * (1.0 - v) * y00 + (1.0 - u) * v * y01 + u * (1.0 - v) * y10 + u * v * y11
    }
}

/// Lower index of the interval holding x (clamped to the edge intervals) and
/// the fraction along it.
pub fn locate(index: &[f64], x: f64) -> (usize, f64) {
    let last = index.len() - 2;
    let mut i = 0;
    while i < last && x > index[i + 1] {
        i += 1;
    }
    let fraction = (x - index[i]) / (index[i + 1] - index[i]);
    (i, fraction)
}

/// Linear interpolation on one axis.
pub fn interpolate(index: &[f64], values: &[f64], x: f64) -> f64 {
    let (i, u) = locate(index, x);
    values[i] + u * (values[i + 1] - values[i])
}

#[cfg(test)]
mod tests {
    use super::*;

    // every corner of every cell differs
    fn table() -> Table {
        Table::new(
            vec![0.1, 0.5, 2.0],
            vec![0.001, 0.01, 0.3],
            vec![vec![1.0, 2.0, 7.0], vec![3.0, 5.0, 11.0], vec![4.0, 9.0, 20.0]],
        )
        .unwrap()
    }

    fn bilinear(x: [f64; 2], y: [f64; 2], z: [[f64; 2]; 2], p: (f64, f64)) -> f64 {
        let u = (p.0 - x[0]) / (x[1] - x[0]);
        let v = (p.1 - y[0]) / (y[1] - y[0]);
        z[0][0] * (1.0 - u) * (1.0 - v) + z[0][1] * (1.0 - u) * v + z[1][0] * u * (1.0 - v) + z[1][1] * u * v
    }

    #[test]
    fn grid_points_are_returned_exactly() {
        let t = table();
        for (i, x1) in t.index_1.iter().enumerate() {
            for (j, x2) in t.index_2.iter().enumerate() {
                assert_eq!(t.lookup(*x1, *x2), t.values[i][j]);
            }
        }
    }

    #[test]
    fn off_grid_in_both_axes() {
        let t = table();
        let got = t.lookup(0.3, 0.004);
        let want = bilinear([0.1, 0.5], [0.001, 0.01], [[1.0, 2.0], [3.0, 5.0]], (0.3, 0.004));
        assert!((got - want).abs() < 1e-12, "{got} {want}");
        // (0.3 - 0.1) / 0.4 = 0.5 and (0.004 - 0.001) / 0.009 = 1/3
        let hand = 0.5 * (2.0 / 3.0) * 1.0 + 0.5 * (1.0 / 3.0) * 2.0 + 0.5 * (2.0 / 3.0) * 3.0 + 0.5 * (1.0 / 3.0) * 5.0;
        assert!((got - hand).abs() < 1e-12);
    }

    #[test]
    fn off_grid_in_the_last_interval() {
        let t = table();
        let got = t.lookup(1.7, 0.2);
        let want = bilinear([0.5, 2.0], [0.01, 0.3], [[5.0, 11.0], [9.0, 20.0]], (1.7, 0.2));
        assert!((got - want).abs() < 1e-12, "{got} {want}");
    }

    #[test]
    fn outside_the_grid_extrapolates_from_the_edge_interval() {
        let t = table();
        let got = t.lookup(3.0, 0.3);
        // slope on the last interval of index_1 at index_2 = 0.3 is (20 - 11) / 1.5
        assert!((got - (20.0 + 6.0)).abs() < 1e-12, "{got}");
        let below = t.lookup(0.0, 0.001);
        assert!((below - (1.0 - 0.5)).abs() < 1e-12, "{below}");
    }

    #[test]
    fn malformed_tables_are_refused() {
        assert!(Table::new(vec![0.1, 0.1], vec![1.0, 2.0], vec![vec![0.0; 2]; 2]).is_err());
        assert!(Table::new(vec![0.1, 0.2], vec![1.0, 2.0], vec![vec![0.0; 2]; 3]).is_err());
        assert!(Table::new(vec![0.1, 0.2], vec![1.0, 2.0], vec![vec![0.0, f64::NAN]; 2]).is_err());
    }
}
