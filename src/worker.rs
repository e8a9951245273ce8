// ----------------------------------------------------------------------------
// worker.rs : run folders, worker processes and job files
// ----------------------------------------------------------------------------

use crate::kit::Kit;
use crate::ngspice::{self, Plot, Session};
use anyhow::{anyhow, bail, Context, Result};
use rayon::prelude::*;
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

pub const DECK_FILE: &str = "deck.sp";
pub const BATCH_FILE: &str = "batch.sp";
const JOB_FILE: &str = "job.json";
const RESULT_FILE: &str = "result.json";
const ERROR_FILE: &str = "error.txt";

// ============================================================================
// Job description
// ============================================================================

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Point {
    pub label: String,
    pub commands: Vec<String>,
    pub analysis: String,
    #[serde(default)]
    pub queries: Vec<String>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Job {
    pub name: String,
    pub deck: String,
    pub points: Vec<Point>,
    pub vectors: Vec<String>,
    #[serde(default)]
    pub capture_output: bool,
}

#[derive(Clone, Debug, Default, Serialize, Deserialize)]
pub struct Trace {
    pub real: Vec<f64>,
    pub imag: Vec<f64>,
}

#[derive(Clone, Debug, Default, Serialize, Deserialize)]
pub struct PointResult {
    pub label: String,
    pub vectors: BTreeMap<String, Trace>,
    pub output: Vec<String>,
}

impl PointResult {
    pub fn trace(&self, name: &str) -> Result<&Trace> {
        self.vectors
            .get(&name.to_ascii_lowercase())
            .ok_or_else(|| anyhow!("point {}: no vector {name}", self.label))
    }
}

#[derive(Clone, Debug, Default, Serialize, Deserialize)]
pub struct JobResult {
    pub name: String,
    pub points: Vec<PointResult>,
}

// ============================================================================
// Parent side
// ============================================================================

#[derive(Clone)]
pub struct Engine {
    pub kit: Kit,
    pub run_root: PathBuf,
    pub cache_root: Option<PathBuf>,
    pub jobs: usize,
}

impl Engine {
    pub fn run_all(&self, jobs: &[Job]) -> Vec<Result<JobResult>> {
        let pool = match rayon::ThreadPoolBuilder::new().num_threads(self.jobs.max(1)).build() {
            Ok(pool) => pool,
            Err(error) => return jobs.iter().map(|_| Err(anyhow!("thread pool: {error}"))).collect(),
        };
        pool.install(|| jobs.par_iter().map(|job| self.run_cached(job)).collect())
    }

    pub fn run_one(&self, job: &Job) -> Result<JobResult> {
        self.run_all(std::slice::from_ref(job)).pop().unwrap_or_else(|| Err(anyhow!("no result")))
    }

    fn kit_stamp(&self) -> Result<Vec<u8>> {
        let mut stamp = Vec::new();
        for path in [self.kit.hbt_library(), self.kit.model_dir().join("cornerHBT.lib"), self.kit.spiceinit()] {
            stamp.extend(fs::read(&path).with_context(|| format!("cannot read {}", path.display()))?);
        }
        Ok(stamp)
    }

    fn run_cached(&self, job: &Job) -> Result<JobResult> {
        let folder = self.prepare(job)?;
        let cached = match &self.cache_root {
            Some(root) => Some(root.join(format!("{}.json", cache_key(job, &self.kit_stamp()?)?))),
            None => None,
        };
        if let Some(path) = &cached {
            if let Ok(text) = fs::read_to_string(path) {
                if let Ok(result) = serde_json::from_str::<JobResult>(&text) {
                    return Ok(result);
                }
            }
        }
        let result = self.run_fresh(job, &folder)?;
        if let Some(path) = &cached {
            crate::files::write_atomic(path, &serde_json::to_string(&result)?)?;
        }
        Ok(result)
    }

    // The run folder is laid out even for a cached job, so every deck behind
    // a result can be rerun by hand with ngspice -b batch.sp.
    fn prepare(&self, job: &Job) -> Result<PathBuf> {
        let folder = self.run_root.join(&job.name);
        if folder.exists() {
            fs::remove_dir_all(&folder).with_context(|| format!("cannot clear {}", folder.display()))?;
        }
        fs::create_dir_all(&folder)?;
        let folder = folder.canonicalize()?;
        fs::write(folder.join(DECK_FILE), &job.deck)?;
        fs::write(folder.join(BATCH_FILE), batch_deck(job)?)?;
        fs::copy(self.kit.spiceinit(), folder.join(".spiceinit"))
            .with_context(|| format!("cannot copy {}", self.kit.spiceinit().display()))?;
        fs::write(folder.join(JOB_FILE), serde_json::to_string_pretty(job)?)?;
        Ok(folder)
    }

    fn run_fresh(&self, job: &Job, folder: &Path) -> Result<JobResult> {
        let output = Command::new(worker_program()?)
            .arg("worker")
            .arg(&folder)
            .current_dir(&folder)
            .env("PDK", &self.kit.name)
            .env("PDK_ROOT", &self.kit.root)
            .env("OMP_NUM_THREADS", "1")
            .output()
            .with_context(|| format!("cannot start a worker for {}", folder.display()))?;

        let deck = folder.join(DECK_FILE);
        if !output.status.success() {
            let reason = fs::read_to_string(folder.join(ERROR_FILE))
                .unwrap_or_else(|_| String::from_utf8_lossy(&output.stderr).trim().to_string());
            bail!("{}: {}", deck.display(), reason.trim());
        }
        let text = fs::read_to_string(folder.join(RESULT_FILE))
            .with_context(|| format!("{}: worker wrote no result", deck.display()))?;
        let result: JobResult = serde_json::from_str(&text)
            .with_context(|| format!("{}: result file is garbled", deck.display()))?;
        if result.points.len() != job.points.len() {
            bail!("{}: {} of {} points returned", deck.display(), result.points.len(), job.points.len());
        }
        Ok(result)
    }
}

// The job's deck with its points as a control block, for ngspice -b
pub fn batch_deck(job: &Job) -> Result<String> {
    let body = job.deck.trim_end().strip_suffix(".end").ok_or_else(|| anyhow!("deck of job {} does not end in .end", job.name))?;
    let printed: Vec<&str> = job.vectors.iter().map(String::as_str).filter(|name| *name != "frequency").collect();
    let mut text = format!("{body}.control\nset numdgt=15\n");
    for point in &job.points {
        text.push_str(&format!("echo point {}\n", point.label));
        for command in point.commands.iter().chain(std::iter::once(&point.analysis)).chain(&point.queries) {
            text.push_str(command);
            text.push('\n');
        }
        if !printed.is_empty() {
            text.push_str(&format!("print {}\n", printed.join(" ")));
        }
    }
    text.push_str(".endc\n.end\n");
    Ok(text)
}

// Unit tests run inside the test harness, so they find the cuvbic binary
// beside their own deps folder.
pub fn worker_program() -> Result<PathBuf> {
    let current = std::env::current_exe().context("cannot locate the cuvbic binary")?;
    if cfg!(test) {
        let release = current.parent().and_then(Path::parent).map(|dir| dir.join("cuvbic"));
        return release.filter(|path| path.is_file()).ok_or_else(|| anyhow!("cuvbic binary not built beside {}", current.display()));
    }
    Ok(current)
}

// FNV-1a over the job text and the kit's HBT model files, so the same deck
// and points on the same kit hit the same entry
pub fn cache_key(job: &Job, kit_stamp: &[u8]) -> Result<String> {
    let text = serde_json::to_string(&(&job.deck, &job.points, &job.vectors, job.capture_output))?;
    let mut hash: u64 = 0xcbf2_9ce4_8422_2325;
    for byte in text.as_bytes().iter().chain(kit_stamp) {
        hash ^= *byte as u64;
        hash = hash.wrapping_mul(0x0100_0000_01b3);
    }
    Ok(format!("{}-{hash:016x}", job.name))
}

// ============================================================================
// Worker side
// ============================================================================

pub fn worker_main(folder: &Path) -> i32 {
    match worker_run(folder) {
        Ok(result) => match serde_json::to_string(&result) {
            Ok(text) => match fs::write(folder.join(RESULT_FILE), text) {
                Ok(()) => 0,
                Err(error) => {
                    eprintln!("cannot write result: {error}");
                    4
                }
            },
            Err(error) => {
                eprintln!("cannot encode result: {error}");
                4
            }
        },
        Err(error) => {
            let message = format!("{error:#}");
            let _ = fs::write(folder.join(ERROR_FILE), &message);
            eprintln!("{message}");
            3
        }
    }
}

fn worker_run(folder: &Path) -> Result<JobResult> {
    let text = fs::read_to_string(folder.join(JOB_FILE)).context("cannot read job.json")?;
    let job: Job = serde_json::from_str(&text).context("job.json is garbled")?;
    let mut session = Session::open(&ngspice::library_path())?;

    session.command(&format!("source {DECK_FILE}")).context("deck does not load")?;
    session.take_plots();
    session.take_output();

    let wanted: Vec<String> = job.vectors.iter().map(|v| v.to_ascii_lowercase()).collect();
    let mut result = JobResult { name: job.name.clone(), points: Vec::new() };
    for point in &job.points {
        let context = || format!("bias point {}", point.label);
        for command in &point.commands {
            session.command(command).with_context(context)?;
        }
        session.take_plots();
        session.take_output();
        session.command(&point.analysis).with_context(context)?;
        let plots = session.take_plots();
        for query in &point.queries {
            session.command(query).with_context(context)?;
        }
        let output = session.take_output();
        let mut point_result = PointResult { label: point.label.clone(), vectors: BTreeMap::new(), output: Vec::new() };
        if job.capture_output {
            point_result.output = output;
        }
        if !wanted.is_empty() {
            let plot = plots.last().filter(|plot| plot.rows() > 0).ok_or_else(|| anyhow!("no data returned")).with_context(context)?;
            point_result.vectors = select(plot, &wanted).with_context(context)?;
        }
        result.points.push(point_result);
    }
    Ok(result)
}

fn select(plot: &Plot, wanted: &[String]) -> Result<BTreeMap<String, Trace>> {
    let mut chosen = BTreeMap::new();
    for name in wanted {
        let vector = plot.vector(name).ok_or_else(|| anyhow!("vector {name} missing from plot {}", plot.name))?;
        if vector.real.iter().chain(vector.imag.iter()).any(|value| !value.is_finite()) {
            bail!("vector {name} holds a non-finite value");
        }
        chosen.insert(name.clone(), Trace { real: vector.real.clone(), imag: vector.imag.clone() });
    }
    Ok(chosen)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn job(deck: &str) -> Job {
        let point = Point { label: "p1".into(), commands: vec!["alter @v1[dc] = 1".into()], analysis: "op".into(), queries: vec![] };
        Job { name: "j".into(), deck: deck.into(), points: vec![point], vectors: vec!["frequency".into(), "v1#branch".into()], capture_output: false }
    }

    #[test]
    fn batch_deck_holds_every_point() {
        let text = batch_deck(&job("* t\nv1 a 0 0\n.end\n")).unwrap();
        assert_eq!(text, "* t\nv1 a 0 0\n.control\nset numdgt=15\necho point p1\nalter @v1[dc] = 1\nop\nprint v1#branch\n.endc\n.end\n");
    }

    #[test]
    fn batch_deck_needs_an_end_line() {
        assert!(batch_deck(&job("* t\nv1 a 0 0\n")).is_err());
    }
}
