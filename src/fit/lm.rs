// ----------------------------------------------------------------------------
// lm.rs : bounded Levenberg-Marquardt fit
// ----------------------------------------------------------------------------

use std::fmt;

use anyhow::{bail, Context, Result};
use nalgebra::{DMatrix, DVector};
use rayon::prelude::*;
use serde::Serialize;

const DIFFERENCE_STEP: f64 = 1e-6;
const SENSITIVITY_PROBE: f64 = 0.01;
const DAMPING_START: f64 = 1e-3;
const DAMPING_MIN: f64 = 1e-12;
const DAMPING_MAX: f64 = 1e16;
const DAMPING_FACTOR: f64 = 10.0;

/// How a parameter maps onto the unbounded internal variable the fit moves.
#[derive(Debug, Clone, Copy, PartialEq, Serialize)]
pub enum Form {
    /// Strictly positive, fitted as its natural logarithm.
    Log,
    /// Kept strictly inside (low, high) by a logistic map.
    Bounded { low: f64, high: f64 },
    /// Unbounded, fitted as is.
    Linear,
}

#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Param {
    pub name: String,
    pub start: f64,
    pub form: Form,
}

/// Fit controls. A parameter is not determined, and stays at its start value,
/// when a 1% probe of it (0.01 in its internal variable: a factor of about
/// 1.01 for Log, 1% of the start magnitude for Linear) changes no residual by
/// more than `sensitivity_floor` times the reference scale. The reference
/// scale is `residual_scale` when given, else the rms of the start residual.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Options {
    pub max_iterations: usize,
    pub step_tolerance: f64,
    pub cost_tolerance: f64,
    pub sensitivity_floor: f64,
    pub residual_scale: Option<f64>,
    pub parallel: bool,
}

impl Default for Options {
    fn default() -> Self {
        Options {
            max_iterations: 100,
            step_tolerance: 1e-10,
            cost_tolerance: 1e-14,
            sensitivity_floor: 1e-6,
            residual_scale: None,
            parallel: false,
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize)]
#[serde(rename_all = "snake_case")]
pub enum Status {
    Converged,
    NotConverged,
    Failed,
}

impl fmt::Display for Status {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        let text = match self {
            Status::Converged => "converged",
            Status::NotConverged => "not converged",
            Status::Failed => "failed",
        };
        formatter.write_str(text)
    }
}

/// Result of a fit. `values` are physical, in the order of the parameters,
/// `cost` is the sum of squared residuals and `rejected_trials` counts trial
/// points whose residual was an error or not finite.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Outcome {
    pub values: Vec<f64>,
    pub status: Status,
    pub iterations: usize,
    pub cost: f64,
    pub rms: f64,
    pub not_determined: Vec<String>,
    pub rejected_trials: usize,
}

impl Form {
    fn check(self, name: &str, start: f64) -> Result<()> {
        if !start.is_finite() {
            bail!("parameter {name} has a non-finite start value {start}");
        }
        match self {
            Form::Log if start <= 0.0 => {
                bail!("parameter {name} is fitted in log form but starts at {start}")
            }
            Form::Bounded { low, high } => {
                if !(low.is_finite() && high.is_finite() && low < high) {
                    bail!("parameter {name} has invalid bounds ({low}, {high})");
                }
                if !(low < start && start < high) {
                    bail!("parameter {name} starts at {start}, outside its bounds ({low}, {high})");
                }
                Ok(())
            }
            _ => Ok(()),
        }
    }

    fn to_internal(self, value: f64) -> f64 {
        match self {
            Form::Log => value.ln(),
            Form::Bounded { low, high } => ((value - low) / (high - value)).ln(),
            Form::Linear => value,
        }
    }

    fn to_physical(self, internal: f64) -> f64 {
        match self {
            Form::Log => internal.exp(),
            Form::Bounded { low, high } => {
                let fraction = if internal >= 0.0 {
                    1.0 / (1.0 + (-internal).exp())
                } else {
                    let growth = internal.exp();
                    growth / (1.0 + growth)
                };
                low + (high - low) * fraction
            }
            Form::Linear => internal,
        }
    }

    fn admits(self, value: f64) -> bool {
        match self {
            Form::Log => value > 0.0 && value.is_finite(),
            Form::Bounded { low, high } => low < value && value < high,
            Form::Linear => value.is_finite(),
        }
    }

    fn scale(self, start: f64) -> f64 {
        match self {
            Form::Linear if start != 0.0 => start.abs(),
            _ => 1.0,
        }
    }
}

struct Problem<'a, F> {
    params: &'a [Param],
    residual: &'a F,
    scales: Vec<f64>,
    fixed: Vec<bool>,
    length: usize,
}

impl<'a, F> Problem<'a, F>
where
    F: Fn(&[f64]) -> Result<Vec<f64>> + Sync,
{
    fn physical(&self, internal: &DVector<f64>) -> Vec<f64> {
        self.params
            .iter()
            .zip(internal.iter())
            .zip(&self.fixed)
            .map(|((param, &value), &fixed)| {
                if fixed {
                    param.start
                } else {
                    param.form.to_physical(value)
                }
            })
            .collect()
    }

    /// Ok(None) is a refused point. A Log value that underflows or a Bounded
    /// value rounded onto its bound is refused without calling the residual.
    /// A residual of the wrong length is a bug in the caller and ends the fit.
    fn evaluate(&self, internal: &DVector<f64>) -> Result<Option<DVector<f64>>> {
        let values = self.physical(internal);
        let admitted = self
            .params
            .iter()
            .zip(&values)
            .all(|(param, &value)| param.form.admits(value));
        if !admitted {
            return Ok(None);
        }
        let Ok(residual) = (self.residual)(&values) else {
            return Ok(None);
        };
        if residual.len() != self.length {
            bail!(
                "residual length changed from {} to {}",
                self.length,
                residual.len()
            );
        }
        if !residual.iter().all(|value| value.is_finite()) {
            return Ok(None);
        }
        Ok(Some(DVector::from_vec(residual)))
    }

    fn column(
        &self,
        internal: &DVector<f64>,
        base: &DVector<f64>,
        index: usize,
    ) -> Result<Option<DVector<f64>>> {
        let size = DIFFERENCE_STEP * internal[index].abs().max(self.scales[index]);
        let mut shifted = internal.clone();

        // forward difference
        shifted[index] = internal[index] + size;
        if let Some(residual) = self.evaluate(&shifted)? {
            let step = shifted[index] - internal[index];
            return Ok(Some((residual - base) / step));
        }

        // backward difference
        shifted[index] = internal[index] - size;
        if let Some(residual) = self.evaluate(&shifted)? {
            let step = internal[index] - shifted[index];
            return Ok(Some((base - residual) / step));
        }
        Ok(None)
    }

    /// Ok(None) when some column could be evaluated neither forward nor
    /// backward.
    fn jacobian(
        &self,
        internal: &DVector<f64>,
        base: &DVector<f64>,
        indices: &[usize],
        parallel: bool,
    ) -> Result<Option<DMatrix<f64>>> {
        let columns: Vec<Option<DVector<f64>>> = if parallel {
            indices
                .par_iter()
                .map(|&index| self.column(internal, base, index))
                .collect::<Result<_>>()?
        } else {
            indices
                .iter()
                .map(|&index| self.column(internal, base, index))
                .collect::<Result<_>>()?
        };
        let Some(columns) = columns.into_iter().collect::<Option<Vec<_>>>() else {
            return Ok(None);
        };
        Ok(Some(DMatrix::from_columns(&columns)))
    }
}

/// Fits the parameters so that the sum of squared residuals is least. The
/// closure gets physical values in the order of `params`. An error or a
/// non-finite residual at a trial point rejects the trial and raises the
/// damping; at the start point it is an error of the fit. The fit converges
/// when a step in the internal variables is below `step_tolerance` relative
/// to their norm, or an accepted step lowers the cost by less than
/// `cost_tolerance` relatively. A Jacobian column that fails both forward and
/// backward gives status Failed with the last accepted values.
pub fn fit<F>(params: &[Param], residual: F, options: &Options) -> Result<Outcome>
where
    F: Fn(&[f64]) -> Result<Vec<f64>> + Sync,
{
    // check input
    if params.is_empty() {
        bail!("fit has no parameters");
    }
    for param in params {
        param.form.check(&param.name, param.start)?;
    }
    if let Some(scale) = options.residual_scale {
        if !(scale.is_finite() && scale > 0.0) {
            bail!("residual scale must be positive and finite, got {scale}");
        }
    }

    // start point
    let start: Vec<f64> = params.iter().map(|param| param.start).collect();
    let first = residual(&start).context("residual failed at the start point")?;
    if first.is_empty() {
        bail!("residual at the start point is empty");
    }
    if !first.iter().all(|value| value.is_finite()) {
        bail!("residual at the start point is not finite");
    }

    let mut problem = Problem {
        params,
        residual: &residual,
        scales: params
            .iter()
            .map(|param| param.form.scale(param.start))
            .collect(),
        fixed: vec![false; params.len()],
        length: first.len(),
    };
    let mut internal = DVector::from_iterator(
        params.len(),
        params
            .iter()
            .map(|param| param.form.to_internal(param.start)),
    );
    let mut current = DVector::from_vec(first);
    let mut cost = current.norm_squared();
    let mut status = Status::NotConverged;
    let mut iterations = 0;
    let mut rejected_trials = 0;

    // sensitivity screen
    let every: Vec<usize> = (0..params.len()).collect();
    let start_jacobian = problem.jacobian(&internal, &current, &every, options.parallel)?;
    if let Some(columns) = &start_jacobian {
        let reference = options
            .residual_scale
            .unwrap_or((cost / problem.length as f64).sqrt())
            .max(1e-300);
        for (index, column) in columns.column_iter().enumerate() {
            let change = column.amax() * SENSITIVITY_PROBE * problem.scales[index];
            problem.fixed[index] = change <= options.sensitivity_floor * reference;
        }
    }
    let active: Vec<usize> = every.into_iter().filter(|&i| !problem.fixed[i]).collect();
    let mut jacobian = match start_jacobian {
        Some(columns) => columns.select_columns(&active),
        None => {
            status = Status::Failed;
            DMatrix::zeros(problem.length, 0)
        }
    };
    if active.is_empty() && status != Status::Failed {
        status = Status::Converged;
    }

    // Damping is scaled by the largest squared column norm seen so far, as in
    // MINPACK, so a column that flattens later still gets a positive term.
    let mut damping = DAMPING_START;
    let mut weights = DVector::zeros(active.len());

    'iterations: for iteration in 0..options.max_iterations {
        if status != Status::NotConverged {
            break;
        }
        if iteration > 0 {
            match problem.jacobian(&internal, &current, &active, options.parallel)? {
                Some(next) => jacobian = next,
                None => {
                    status = Status::Failed;
                    break;
                }
            }
        }
        iterations = iteration + 1;

        // normal equations
        for (weight, column) in weights.iter_mut().zip(jacobian.column_iter()) {
            *weight = column.norm_squared().max(*weight);
        }
        let normal = jacobian.tr_mul(&jacobian);
        let gradient = jacobian.tr_mul(&current);
        let position = DVector::from_iterator(active.len(), active.iter().map(|&i| internal[i]));

        // damped trials
        while damping <= DAMPING_MAX {
            let mut damped = normal.clone();
            for (k, weight) in weights.iter().enumerate() {
                damped[(k, k)] += damping * weight;
            }
            let Some(factor) = damped.cholesky() else {
                damping *= DAMPING_FACTOR;
                continue;
            };
            let step = -factor.solve(&gradient);
            if !step.iter().all(|value| value.is_finite()) {
                damping *= DAMPING_FACTOR;
                continue;
            }

            // step convergence
            let tolerance = options.step_tolerance;
            if step.norm() <= tolerance * (position.norm() + tolerance) {
                status = Status::Converged;
                break 'iterations;
            }

            // trial point
            let mut trial = internal.clone();
            for (k, &index) in active.iter().enumerate() {
                trial[index] += step[k];
            }
            let Some(residual) = problem.evaluate(&trial)? else {
                rejected_trials += 1;
                damping *= DAMPING_FACTOR;
                continue;
            };
            let trial_cost = residual.norm_squared();
            if trial_cost >= cost {
                damping *= DAMPING_FACTOR;
                continue;
            }

            // accept step
            let decrease = (cost - trial_cost) / cost;
            internal = trial;
            current = residual;
            cost = trial_cost;
            damping = (damping / DAMPING_FACTOR).max(DAMPING_MIN);
            if trial_cost == 0.0 || decrease < options.cost_tolerance {
                status = Status::Converged;
                break 'iterations;
            }
            continue 'iterations;
        }

        // Damping ran out without an acceptable step: stop, not converged.
        break;
    }

    // outcome
    Ok(Outcome {
        values: problem.physical(&internal),
        status,
        iterations,
        cost,
        rms: (cost / problem.length as f64).sqrt(),
        not_determined: params
            .iter()
            .zip(&problem.fixed)
            .filter(|(_, &fixed)| fixed)
            .map(|(param, _)| param.name.clone())
            .collect(),
        rejected_trials,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::sync::Mutex;

    const THERMAL_VOLTAGE: f64 = 0.025852;

    fn param(name: &str, start: f64, form: Form) -> Param {
        Param {
            name: name.to_string(),
            start,
            form,
        }
    }

    fn relative_error(found: f64, expected: f64) -> f64 {
        ((found - expected) / expected).abs()
    }

    fn diode_current(values: &[f64], voltage: f64) -> f64 {
        let ideal = values[0] * ((voltage / (values[1] * THERMAL_VOLTAGE)).exp() - 1.0);
        let leakage = values[2] * ((voltage / (values[3] * THERMAL_VOLTAGE)).exp() - 1.0);
        ideal + leakage
    }

    const DIODE_TRUTH: [f64; 4] = [1e-17, 1.0, 1e-15, 2.0];

    fn diode_params() -> Vec<Param> {
        vec![
            param("IS", 1e-16, Form::Log),
            param("NF", 1.1, Form::Log),
            param("ISE", 1e-14, Form::Log),
            param("NE", 1.7, Form::Log),
        ]
    }

    fn diode_residual(values: &[f64]) -> Result<Vec<f64>> {
        Ok((0..31)
            .map(|i| {
                let voltage = 0.05 + 0.025 * i as f64;
                (diode_current(values, voltage) / diode_current(&DIODE_TRUTH, voltage)).ln()
            })
            .collect())
    }

    fn decay_residual(values: &[f64]) -> Result<Vec<f64>> {
        Ok((0..25)
            .map(|i| {
                let time = 0.2 * i as f64;
                values[0] * (-values[1] * time).exp() - 2.0 * (-1.5 * time).exp()
            })
            .collect())
    }

    #[test]
    fn recovers_two_exponentials() {
        assert!(diode_current(&DIODE_TRUTH, 0.05) < 3e-15);
        assert!(diode_current(&DIODE_TRUTH, 0.8) > 1e-4);
        let outcome = fit(&diode_params(), diode_residual, &Options::default()).unwrap();

        assert_eq!(outcome.status, Status::Converged);
        assert!(outcome.not_determined.is_empty());
        for (found, expected) in outcome.values.iter().zip(&DIODE_TRUTH) {
            assert!(
                relative_error(*found, *expected) < 1e-6,
                "{found} vs {expected}"
            );
        }
    }

    #[test]
    fn recovers_bounded_power_law() {
        let truth = [2e-14, 0.8, 0.4];
        let voltages: Vec<f64> = (0..28).map(|i| -5.0 + 0.2 * i as f64).collect();
        let capacitance = |values: &[f64], voltage: f64| -> Result<f64> {
            let depletion = 1.0 - voltage / values[1];
            if depletion <= 0.0 {
                bail!("forward bias beyond the built-in potential");
            }
            Ok(values[0] / depletion.powf(values[2]))
        };
        let measured: Vec<f64> = voltages
            .iter()
            .map(|&v| capacitance(&truth, v).unwrap())
            .collect();

        let params = vec![
            param("CJE", 1e-14, Form::Log),
            param(
                "PE",
                1.0,
                Form::Bounded {
                    low: 0.45,
                    high: 1.5,
                },
            ),
            param(
                "ME",
                0.6,
                Form::Bounded {
                    low: 0.05,
                    high: 0.95,
                },
            ),
        ];
        let residual = |values: &[f64]| -> Result<Vec<f64>> {
            voltages
                .iter()
                .zip(&measured)
                .map(|(&v, &c)| Ok((capacitance(values, v)? / c).ln()))
                .collect()
        };
        let outcome = fit(&params, residual, &Options::default()).unwrap();

        assert_eq!(outcome.status, Status::Converged);
        for (found, expected) in outcome.values.iter().zip(&truth) {
            assert!(
                relative_error(*found, *expected) < 1e-6,
                "{found} vs {expected}"
            );
        }
    }

    #[test]
    fn survives_refused_trial() {
        let params = vec![param("A", 1.0, Form::Log), param("K", 0.3, Form::Log)];

        // record first trial
        let calls = Mutex::new(Vec::new());
        let recording = |values: &[f64]| {
            calls.lock().unwrap().push(values.to_vec());
            decay_residual(values)
        };
        fit(&params, recording, &Options::default()).unwrap();
        let first_trial = calls.lock().unwrap()[1 + params.len()].clone();
        let inside = |values: &[f64]| {
            (values[0] / first_trial[0]).ln().abs() < 0.01
                && (values[1] / first_trial[1]).ln().abs() < 0.01
        };
        assert!(!inside(&[2.0, 1.5]) && !inside(&[1.0, 0.3]));

        // refuse that region
        let refusing = |values: &[f64]| {
            if inside(values) {
                bail!("simulator refused the point");
            }
            decay_residual(values)
        };
        let outcome = fit(&params, refusing, &Options::default()).unwrap();

        assert_eq!(outcome.status, Status::Converged);
        assert!(outcome.rejected_trials >= 1);
        assert!(relative_error(outcome.values[0], 2.0) < 1e-6);
        assert!(relative_error(outcome.values[1], 1.5) < 1e-6);
    }

    #[test]
    fn reports_ineffective_parameter() {
        let params = vec![
            param("A", 0.0, Form::Linear),
            param("B", 0.0, Form::Linear),
            param("UNUSED", 3.0, Form::Log),
        ];
        let residual = |values: &[f64]| -> Result<Vec<f64>> {
            Ok((0..10)
                .map(|i| {
                    let x = i as f64;
                    values[0] + values[1] * x - (0.5 - 2.0 * x)
                })
                .collect())
        };
        let outcome = fit(&params, residual, &Options::default()).unwrap();

        assert_eq!(outcome.status, Status::Converged);
        assert_eq!(outcome.not_determined, vec!["UNUSED".to_string()]);
        assert_eq!(outcome.values[2], 3.0);
        assert!((outcome.values[0] - 0.5).abs() < 1e-9);
        assert!((outcome.values[1] + 2.0).abs() < 1e-9);
    }

    #[test]
    fn iteration_limit_is_not_convergence() {
        let options = Options {
            max_iterations: 2,
            ..Options::default()
        };
        let outcome = fit(&diode_params(), diode_residual, &options).unwrap();

        assert_eq!(outcome.status, Status::NotConverged);
        assert_eq!(outcome.iterations, 2);
        assert_eq!(outcome.status.to_string(), "not converged");
    }

    #[test]
    fn parallel_matches_serial() {
        let serial = fit(&diode_params(), diode_residual, &Options::default()).unwrap();
        let options = Options {
            parallel: true,
            ..Options::default()
        };
        let parallel = fit(&diode_params(), diode_residual, &options).unwrap();

        assert_eq!(serial, parallel);
    }

    #[test]
    fn rejects_bad_start() {
        let options = Options::default();
        let residual = |values: &[f64]| -> Result<Vec<f64>> { Ok(vec![values[0] - 1.0, 0.5]) };
        let refused = |param: Param| fit(&[param], residual, &options).is_err();
        let bounded = Form::Bounded {
            low: 0.0,
            high: 2.0,
        };

        assert!(!refused(param("P", 1.0, bounded)));
        assert!(refused(param("P", 2.0, bounded)));
        assert!(refused(param("P", -0.1, bounded)));
        assert!(refused(param("IS", 0.0, Form::Log)));
        assert!(refused(param("IS", -1e-16, Form::Log)));
        assert!(fit(&[], residual, &options).is_err());

        let refusing = |_: &[f64]| -> Result<Vec<f64>> { bail!("no convergence") };
        assert!(fit(&[param("P", 1.0, bounded)], refusing, &options).is_err());
        let not_finite = |_: &[f64]| -> Result<Vec<f64>> { Ok(vec![f64::NAN]) };
        assert!(fit(&[param("P", 1.0, bounded)], not_finite, &options).is_err());
    }

    #[test]
    fn failed_column_fails_fit() {
        let params = vec![param("A", 1.0, Form::Linear), param("B", 2.0, Form::Linear)];
        let residual = |values: &[f64]| -> Result<Vec<f64>> {
            if values[1] != 2.0 {
                bail!("B cannot move");
            }
            Ok(vec![values[0] - 3.0, values[1]])
        };
        let outcome = fit(&params, residual, &Options::default()).unwrap();

        assert_eq!(outcome.status, Status::Failed);
        assert_eq!(outcome.status.to_string(), "failed");
        assert_eq!(outcome.values, vec![1.0, 2.0]);
    }
}
