// ----------------------------------------------------------------------------
// linear.rs : linear least squares and straight-line fits
// ----------------------------------------------------------------------------

use anyhow::{anyhow, bail, Result};
use nalgebra::{DMatrix, DVector};
use serde::Serialize;

#[derive(Debug, Clone, Copy, PartialEq, Serialize)]
pub struct Line {
    pub intercept: f64,
    pub slope: f64,
    pub rms: f64,
}

/// Solves min |a x - b| by SVD. A system whose columns are numerically
/// dependent after scaling each column to unit norm is an error.
pub fn lstsq(a: &DMatrix<f64>, b: &DVector<f64>) -> Result<DVector<f64>> {
    let (rows, columns) = a.shape();
    if columns == 0 || rows < columns {
        bail!("least squares needs at least as many rows as columns, got {rows} x {columns}");
    }
    if b.len() != rows {
        bail!(
            "least squares matrix has {rows} rows but the right-hand side has {}",
            b.len()
        );
    }
    if !a.iter().chain(b.iter()).all(|v| v.is_finite()) {
        bail!("least squares system holds a non-finite value");
    }

    // Columns are scaled to unit norm first, so that a column in farads next
    // to one in volts is not mistaken for a rank deficiency.
    let norms: Vec<f64> = a.column_iter().map(|column| column.norm()).collect();
    if let Some(index) = norms.iter().position(|&norm| norm == 0.0) {
        bail!("least squares is rank deficient: column {index} is zero");
    }
    let mut scaled = a.clone();
    for (mut column, norm) in scaled.column_iter_mut().zip(&norms) {
        column /= *norm;
    }

    // rank check
    let svd = scaled.svd(true, true);
    let largest = svd.singular_values.max();
    let smallest = svd.singular_values.min();
    let tolerance = rows as f64 * f64::EPSILON * largest;
    if smallest <= tolerance {
        bail!("least squares is rank deficient: singular values {largest:e} to {smallest:e}");
    }

    // solve and unscale
    let solution = svd
        .solve(b, tolerance)
        .map_err(|message| anyhow!(message))?;
    Ok(solution.component_div(&DVector::from_vec(norms)))
}

pub fn fit_line(x: &[f64], y: &[f64]) -> Result<Line> {
    if x.len() != y.len() {
        bail!("line fit got {} x values and {} y values", x.len(), y.len());
    }
    if x.len() < 2 {
        bail!("line fit needs at least 2 points, got {}", x.len());
    }
    if !x.iter().chain(y).all(|v| v.is_finite()) {
        bail!("line fit input holds a non-finite value");
    }
    if x.iter().all(|&value| value == x[0]) {
        bail!("line fit needs at least two distinct x values");
    }

    // centred sums
    let count = x.len() as f64;
    let mean_x = x.iter().sum::<f64>() / count;
    let mean_y = y.iter().sum::<f64>() / count;
    let mut sum_xx = 0.0;
    let mut sum_xy = 0.0;
    for (&xi, &yi) in x.iter().zip(y) {
        sum_xx += (xi - mean_x) * (xi - mean_x);
        sum_xy += (xi - mean_x) * (yi - mean_y);
    }

    // coefficients
    let slope = sum_xy / sum_xx;
    let intercept = mean_y - slope * mean_x;
    let squares: f64 = x
        .iter()
        .zip(y)
        .map(|(&xi, &yi)| (yi - intercept - slope * xi).powi(2))
        .sum();

    Ok(Line {
        intercept,
        slope,
        rms: (squares / count).sqrt(),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn lstsq_recovers_polynomial() {
        let coefficients = [1.5e-3, -2.0, 4.0e2];
        let x: Vec<f64> = (0..12).map(|i| 0.1 * i as f64).collect();
        let a = DMatrix::from_fn(x.len(), 3, |i, j| {
            x[i].powi(j as i32) * 10f64.powi(-4 * j as i32)
        });
        let b = DVector::from_fn(x.len(), |i, _| {
            (0..3).map(|j| a[(i, j)] * coefficients[j]).sum::<f64>()
        });

        let solution = lstsq(&a, &b).unwrap();
        for (found, expected) in solution.iter().zip(coefficients) {
            assert!(
                (found - expected).abs() <= 1e-9 * expected.abs(),
                "{found} vs {expected}"
            );
        }
    }

    #[test]
    fn lstsq_rejects_bad_systems() {
        let dependent = DMatrix::from_row_slice(3, 2, &[1.0, 2.0, 2.0, 4.0, 3.0, 6.0]);
        let b = DVector::from_vec(vec![1.0, 2.0, 3.0]);
        assert!(lstsq(&dependent, &b).is_err());

        let mut garbled = DMatrix::from_row_slice(3, 2, &[1.0, 0.0, 1.0, 1.0, 1.0, 2.0]);
        assert!(lstsq(&garbled, &b).is_ok());
        garbled[(1, 1)] = f64::NAN;
        assert!(lstsq(&garbled, &b).is_err());

        let short = DVector::from_vec(vec![1.0, 2.0]);
        let square = DMatrix::from_row_slice(3, 2, &[1.0, 0.0, 1.0, 1.0, 1.0, 2.0]);
        assert!(lstsq(&square, &short).is_err());

        let wide = DMatrix::from_row_slice(1, 2, &[1.0, 2.0]);
        assert!(lstsq(&wide, &DVector::from_vec(vec![1.0])).is_err());
    }

    #[test]
    fn fit_line_recovers_line() {
        let x: Vec<f64> = (0..20).map(|i| 0.3 + 0.05 * i as f64).collect();
        let y: Vec<f64> = x.iter().map(|v| -7.25 + 38.7 * v).collect();

        let line = fit_line(&x, &y).unwrap();
        assert!((line.intercept + 7.25).abs() < 1e-12);
        assert!((line.slope - 38.7).abs() < 1e-12);
        assert!(line.rms < 1e-12);
    }

    #[test]
    fn fit_line_rejects_bad_input() {
        assert!(fit_line(&[1.0], &[2.0]).is_err());
        assert!(fit_line(&[1.0, 2.0, 3.0], &[2.0, 3.0]).is_err());
        assert!(fit_line(&[1.0, f64::NAN, 3.0], &[2.0, 3.0, 4.0]).is_err());
        assert!(fit_line(&[1.0, 2.0, 3.0], &[2.0, f64::INFINITY, 4.0]).is_err());
        assert!(fit_line(&[2.0, 2.0, 2.0], &[1.0, 2.0, 3.0]).is_err());
    }
}
