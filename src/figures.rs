// ----------------------------------------------------------------------------
// figures.rs : point errors, worst errors and limits
// ----------------------------------------------------------------------------

use anyhow::{bail, Result};

#[derive(Clone, Debug, PartialEq)]
pub struct Sample {
    pub label: String,
    pub shipped: f64,
    pub refit: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Worst {
    pub name: String,
    pub percent: f64,
    pub label: String,
    pub errors: Vec<f64>,
}

pub fn error_percent(sample: &Sample) -> Result<f64> {
    if !sample.shipped.is_finite() || !sample.refit.is_finite() {
        bail!("point {}: non-finite value", sample.label);
    }
    if sample.shipped == 0.0 {
        bail!("point {}: shipped value is zero, so no ratio exists", sample.label);
    }
    Ok(100.0 * (sample.refit - sample.shipped).abs() / sample.shipped.abs())
}

// Ties keep the first point in input order, so the result does not depend on
// how the points were gathered.
pub fn worst(name: &str, samples: &[Sample]) -> Result<Worst> {
    if samples.is_empty() {
        bail!("figure {name} has no points");
    }
    let mut errors = Vec::with_capacity(samples.len());
    let mut best: Option<(f64, &str)> = None;
    for sample in samples {
        let error = error_percent(sample)?;
        errors.push(error);
        if best.map_or(true, |(value, _)| error > value) {
            best = Some((error, &sample.label));
        }
    }
    let (percent, label) = best.expect("samples is not empty");
    Ok(Worst { name: name.to_string(), percent, label: label.to_string(), errors })
}

pub fn within(percent: f64, limit: f64) -> bool {
    percent.is_finite() && percent <= limit
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sample(label: &str, shipped: f64, refit: f64) -> Sample {
        Sample { label: label.into(), shipped, refit }
    }

    #[test]
    fn worst_is_the_same_in_both_orders() {
        let forward = vec![sample("a", 2.0, 2.02), sample("b", 1.0, 1.03), sample("c", -4.0, -4.2)];
        let mut reverse = forward.clone();
        reverse.reverse();
        let one = worst("cin_worst_pct", &forward).unwrap();
        let two = worst("cin_worst_pct", &reverse).unwrap();
        assert!((one.percent - 5.0).abs() < 1e-9);
        assert_eq!(one.percent, two.percent);
        assert_eq!(one.label, "c");
        assert_eq!(two.label, "c");
    }

    #[test]
    fn worst_picks_the_greater_of_two_unequal_errors() {
        let pair = [sample("low", 1.0, 1.01), sample("high", 1.0, 1.04)];
        assert_eq!(worst("x", &pair).unwrap().label, "high");
        let pair = [sample("high", 1.0, 1.04), sample("low", 1.0, 1.01)];
        assert_eq!(worst("x", &pair).unwrap().label, "high");
    }

    #[test]
    fn a_value_just_past_the_limit_fails() {
        let past = worst("x", &[sample("p", 1.0, 1.0501)]).unwrap();
        let inside = worst("x", &[sample("p", 1.0, 1.0499)]).unwrap();
        assert!(!within(past.percent, 5.0));
        assert!(within(inside.percent, 5.0));
        assert!(!within(f64::NAN, 5.0));
    }

    #[test]
    fn bad_samples_are_errors() {
        assert!(worst("x", &[]).is_err());
        assert!(worst("x", &[sample("z", 0.0, 1.0)]).is_err());
        assert!(worst("x", &[sample("n", 1.0, f64::NAN)]).is_err());
    }
}
