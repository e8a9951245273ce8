// ----------------------------------------------------------------------------
// plot.rs : SVG figures for the audit report
// ----------------------------------------------------------------------------

use std::ops::Range;
use std::path::Path;

use anyhow::{bail, Context, Result};
use plotters::coord::ranged1d::{AsRangedCoord, ValueFormatter};
use plotters::prelude::*;

const WIDTH: u32 = 640;
const HEIGHT: u32 = 480;
const MARGIN_FRACTION: f64 = 0.05;
const SIGNIFICANT_DIGITS: i32 = 6;
const COLOURS: [RGBColor; 8] = [
    RGBColor(31, 119, 180),
    RGBColor(214, 39, 40),
    RGBColor(44, 160, 44),
    RGBColor(255, 127, 14),
    RGBColor(148, 103, 189),
    RGBColor(140, 86, 75),
    RGBColor(227, 119, 194),
    RGBColor(127, 127, 127),
];

pub enum Style {
    Line,
    Markers,
}

pub struct Series {
    pub label: String,
    pub points: Vec<(f64, f64)>,
    pub style: Style,
}

pub struct Axes {
    pub title: String,
    pub x_label: String,
    pub y_label: String,
    pub x_log: bool,
    pub y_log: bool,
}

pub fn write_svg(path: &Path, axes: &Axes, series: &[Series]) -> Result<()> {
    if series.is_empty() {
        bail!("figure '{}' has no series", axes.title);
    }

    // check every point
    for one in series {
        if one.points.is_empty() {
            bail!("series '{}' has no points", one.label);
        }
        for &(x, y) in &one.points {
            if !x.is_finite() || !y.is_finite() {
                bail!("series '{}' holds a non-finite point ({x}, {y})", one.label);
            }
            if axes.x_log && x <= 0.0 {
                bail!("series '{}' holds x = {x} on a log axis", one.label);
            }
            if axes.y_log && y <= 0.0 {
                bail!("series '{}' holds y = {y} on a log axis", one.label);
            }
        }
    }

    // ranges from the data
    let x_values: Vec<f64> = series
        .iter()
        .flat_map(|one| one.points.iter().map(|point| point.0))
        .collect();
    let y_values: Vec<f64> = series
        .iter()
        .flat_map(|one| one.points.iter().map(|point| point.1))
        .collect();
    let x_range = axis_range(&x_values, axes.x_log);
    let y_range = axis_range(&y_values, axes.y_log);

    create_parent(path)?;
    match (axes.x_log, axes.y_log) {
        (false, false) => draw_chart(path, axes, series, x_range, y_range),
        (true, false) => draw_chart(path, axes, series, x_range.log_scale(), y_range),
        (false, true) => draw_chart(path, axes, series, x_range, y_range.log_scale()),
        (true, true) => draw_chart(path, axes, series, x_range.log_scale(), y_range.log_scale()),
    }
    .with_context(|| format!("cannot write {}", path.display()))
}

pub fn histogram(values: &[f64], bins: usize) -> Result<Vec<(f64, f64, usize)>> {
    if values.is_empty() {
        bail!("histogram of no values");
    }
    if bins == 0 {
        bail!("histogram with zero bins");
    }
    if let Some(bad) = values.iter().find(|value| !value.is_finite()) {
        bail!("histogram value {bad} is not finite");
    }

    // span of the values
    let mut low = values.iter().copied().fold(f64::INFINITY, f64::min);
    let mut high = values.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    if low == high {
        // all values equal: a unit-wide span centred on them
        low -= 0.5;
        high += 0.5;
    }
    let edge = |bin: usize| {
        if bin == bins {
            high
        } else {
            low + (high - low) * bin as f64 / bins as f64
        }
    };

    // count per bin
    let mut counts = vec![0usize; bins];
    for &value in values {
        let mut index = (((value - low) / (high - low)) * bins as f64).floor() as usize;
        index = index.min(bins - 1);

        // rounding may put a value one bin off the edges reported
        while index > 0 && value < edge(index) {
            index -= 1;
        }
        while index + 1 < bins && value >= edge(index + 1) {
            index += 1;
        }
        counts[index] += 1;
    }

    Ok(counts
        .into_iter()
        .enumerate()
        .map(|(bin, count)| (edge(bin), edge(bin + 1), count))
        .collect())
}

pub fn write_histogram_svg(
    path: &Path,
    title: &str,
    x_label: &str,
    values: &[f64],
    bins: usize,
) -> Result<()> {
    let table = histogram(values, bins).with_context(|| format!("figure '{title}'"))?;
    create_parent(path)?;
    draw_histogram(path, title, x_label, &table)
        .with_context(|| format!("cannot write {}", path.display()))
}

fn draw_chart<X, Y>(path: &Path, axes: &Axes, series: &[Series], x_spec: X, y_spec: Y) -> Result<()>
where
    X: AsRangedCoord<Value = f64>,
    Y: AsRangedCoord<Value = f64>,
    X::CoordDescType: ValueFormatter<f64>,
    Y::CoordDescType: ValueFormatter<f64>,
{
    let root = SVGBackend::new(path, (WIDTH, HEIGHT)).into_drawing_area();
    root.fill(&WHITE)?;

    let mut chart = ChartBuilder::on(&root)
        .caption(&axes.title, ("sans-serif", 20))
        .margin(12)
        .x_label_area_size(44)
        .y_label_area_size(72)
        .build_cartesian_2d(x_spec, y_spec)?;

    chart
        .configure_mesh()
        .x_desc(axes.x_label.as_str())
        .y_desc(axes.y_label.as_str())
        .x_label_formatter(&tick_label)
        .y_label_formatter(&tick_label)
        .light_line_style(BLACK.mix(0.06))
        .draw()?;

    // one colour per series
    for (index, one) in series.iter().enumerate() {
        let colour = COLOURS[index % COLOURS.len()];
        match one.style {
            Style::Line => {
                chart
                    .draw_series(LineSeries::new(
                        one.points.iter().copied(),
                        colour.stroke_width(2),
                    ))?
                    .label(one.label.as_str())
                    .legend(move |(x, y)| {
                        PathElement::new(vec![(x, y), (x + 20, y)], colour.stroke_width(2))
                    });
            }
            Style::Markers => {
                chart
                    .draw_series(
                        one.points
                            .iter()
                            .map(|&point| Circle::new(point, 3, colour.filled())),
                    )?
                    .label(one.label.as_str())
                    .legend(move |(x, y)| Circle::new((x + 10, y), 3, colour.filled()));
            }
        }
    }

    chart
        .configure_series_labels()
        .position(SeriesLabelPosition::UpperRight)
        .background_style(WHITE.mix(0.85))
        .border_style(BLACK)
        .draw()?;

    root.present()?;
    Ok(())
}

fn draw_histogram(
    path: &Path,
    title: &str,
    x_label: &str,
    table: &[(f64, f64, usize)],
) -> Result<()> {
    let low = table[0].0;
    let high = table[table.len() - 1].1;
    let pad = (high - low) * MARGIN_FRACTION;
    let tallest = table.iter().map(|bin| bin.2).max().unwrap_or(0) as u32;
    let top = tallest + (tallest / 10).max(1);

    let root = SVGBackend::new(path, (WIDTH, HEIGHT)).into_drawing_area();
    root.fill(&WHITE)?;

    let mut chart = ChartBuilder::on(&root)
        .caption(title, ("sans-serif", 20))
        .margin(12)
        .x_label_area_size(44)
        .y_label_area_size(56)
        .build_cartesian_2d(low - pad..high + pad, 0u32..top)?;

    chart
        .configure_mesh()
        .disable_x_mesh()
        .x_desc(x_label)
        .y_desc("count")
        .x_label_formatter(&tick_label)
        .light_line_style(BLACK.mix(0.06))
        .draw()?;

    // bars and outlines
    let fill = COLOURS[0].mix(0.6).filled();
    chart.draw_series(
        table
            .iter()
            .map(|&(left, right, count)| Rectangle::new([(left, 0), (right, count as u32)], fill)),
    )?;
    chart.draw_series(table.iter().map(|&(left, right, count)| {
        Rectangle::new([(left, 0), (right, count as u32)], BLACK.stroke_width(1))
    }))?;

    root.present()?;
    Ok(())
}

fn create_parent(path: &Path) -> Result<()> {
    if let Some(folder) = path
        .parent()
        .filter(|folder| !folder.as_os_str().is_empty())
    {
        std::fs::create_dir_all(folder)
            .with_context(|| format!("cannot create {}", folder.display()))?;
    }
    Ok(())
}

fn axis_range(values: &[f64], log: bool) -> Range<f64> {
    let scaled: Vec<f64> = if log {
        values.iter().map(|value| value.log10()).collect()
    } else {
        values.to_vec()
    };
    let least = scaled.iter().copied().fold(f64::INFINITY, f64::min);
    let greatest = scaled.iter().copied().fold(f64::NEG_INFINITY, f64::max);

    // margin, also around a single value
    let span = greatest - least;
    let pad = if span > 0.0 {
        span * MARGIN_FRACTION
    } else if log || least == 0.0 {
        0.5
    } else {
        least.abs() * MARGIN_FRACTION
    };
    let mut low = least - pad;
    let mut high = greatest + pad;

    if !log {
        return low..high;
    }

    // log ticks need a power of ten inside
    if low.ceil() > high {
        if low - low.floor() < high.ceil() - high {
            low = low.floor();
        } else {
            high = high.ceil();
        }
    }
    10f64.powf(low)..10f64.powf(high)
}

fn tick_label(value: &f64) -> String {
    let value = *value;
    if value == 0.0 {
        return "0".to_string();
    }

    let magnitude = value.abs();
    if (1e-3..1e4).contains(&magnitude) {
        let decimals = (SIGNIFICANT_DIGITS - 1 - magnitude.log10().floor() as i32).max(0) as usize;
        return trim_zeros(&format!("{value:.decimals$}"));
    }

    let text = format!("{:.*e}", (SIGNIFICANT_DIGITS - 1) as usize, value);
    match text.split_once('e') {
        Some((mantissa, exponent)) => format!("{}e{exponent}", trim_zeros(mantissa)),
        None => text,
    }
}

fn trim_zeros(text: &str) -> String {
    if !text.contains('.') {
        return text.to_string();
    }
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> std::path::PathBuf {
        std::env::temp_dir().join("cuvbic-plot-tests").join(name)
    }

    fn log_axes() -> Axes {
        Axes {
            title: "B-E depletion".to_string(),
            x_label: "1 - V/P".to_string(),
            y_label: "C - Cbeo (F)".to_string(),
            x_log: true,
            y_log: true,
        }
    }

    fn markers(label: &str, points: Vec<(f64, f64)>) -> Series {
        Series {
            label: label.to_string(),
            points,
            style: Style::Markers,
        }
    }

    #[test]
    fn svg_holds_every_label() {
        let path = scratch("cje.svg");
        let measured = markers(
            "measured",
            vec![(0.5, 2e-14), (1.0, 1.5e-14), (2.0, 1.1e-14)],
        );
        let fit = Series {
            label: "fit".to_string(),
            points: vec![(0.5, 2.1e-14), (2.0, 1.05e-14)],
            style: Style::Line,
        };
        let raw = markers("with oxide", vec![(0.5, 2.5e-14), (2.0, 1.6e-14)]);
        write_svg(&path, &log_axes(), &[measured, fit, raw]).unwrap();

        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.starts_with("<svg"));
        for label in ["measured", "fit", "with oxide"] {
            assert!(text.contains(label), "{label} missing");
        }
        std::fs::remove_file(&path).unwrap();
    }

    #[test]
    fn bad_data_is_refused() {
        let path = scratch("bad.svg");
        let negative = write_svg(
            &path,
            &log_axes(),
            &[markers("cjc", vec![(1.0, 1e-14), (-0.1, 1e-14)])],
        );
        assert!(negative.unwrap_err().to_string().contains("cjc"));

        assert!(write_svg(&path, &log_axes(), &[markers("empty", vec![])]).is_err());
        assert!(write_svg(&path, &log_axes(), &[]).is_err());

        let mut linear = log_axes();
        linear.x_log = false;
        linear.y_log = false;
        assert!(write_svg(&path, &linear, &[markers("nan", vec![(1.0, f64::NAN)])]).is_err());
    }

    #[test]
    fn histogram_binning() {
        let values = [0.3, -1.2, 4.0, 2.5, 0.0, 1.1, 4.0];
        let table = histogram(&values, 4).unwrap();
        assert_eq!(table.iter().map(|bin| bin.2).sum::<usize>(), values.len());
        assert_eq!(table[3].2, 2);
        assert_eq!(table[0].0, -1.2);
        assert_eq!(table[3].1, 4.0);

        let forward = histogram(&[1.0, 2.0, 3.5], 3).unwrap();
        let backward = histogram(&[3.5, 2.0, 1.0], 3).unwrap();
        assert_eq!(forward, backward);
        assert_eq!(forward[2].2, 1);

        assert!(histogram(&values, 0).is_err());
    }

    #[test]
    fn histogram_figure() {
        let path = scratch("errors.svg");
        write_histogram_svg(&path, "IC error", "error (%)", &[0.3, -1.2, 4.0, 2.5], 5).unwrap();
        assert!(std::fs::read_to_string(&path).unwrap().starts_with("<svg"));
        std::fs::remove_file(&path).unwrap();
    }
}
