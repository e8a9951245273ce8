// ----------------------------------------------------------------------------
// main.rs : cuvbic command line
// ----------------------------------------------------------------------------

mod audit;
mod card;
mod deck;
mod figures;
mod files;
#[allow(dead_code)]
mod fit;
mod kit;
mod ngspice;
mod playback;
mod report;
mod steps;
mod worker;

use anyhow::Result;
use clap::{Parser, Subcommand};
use std::path::PathBuf;

#[derive(Parser)]
#[command(name = "cuvbic", version, about = "Audit of the npn13G2 VBIC card by re-extraction in ngspice")]
struct Cli {
    #[command(subcommand)]
    command: Commands,
}

#[derive(clap::Args, Clone, Debug)]
pub struct Common {
    /// Process kit
    #[arg(long, default_value = kit::KIT_NAME)]
    pub kit: String,
    /// Kit root (default: $PDK_ROOT)
    #[arg(long)]
    pub pdk_root: Option<PathBuf>,
    /// HBT corner of cornerHBT.lib
    #[arg(long, default_value = "typ")]
    pub corner: String,
    /// Emitter count
    #[arg(long, default_value_t = 1)]
    pub nx: u32,
    /// Ambient temperature in C
    #[arg(long, default_value_t = 27.0)]
    pub temp: f64,
    /// Worker processes (default: core count)
    #[arg(long)]
    pub jobs: Option<usize>,
    /// Project root holding decks/, cells/ and tests/cases/
    #[arg(long, default_value = ".")]
    pub root: PathBuf,
}

#[derive(Subcommand)]
enum Commands {
    /// Measure the shipped card, re-extract it and write the refitted card and report
    Audit {
        #[command(flatten)]
        common: Common,
        /// Output folder
        #[arg(long, default_value = "build/audit")]
        out: PathBuf,
    },
    /// Play the refitted card back against the shipped card on the unseen sets
    Playback {
        #[command(flatten)]
        common: Common,
        /// Refitted card
        #[arg(long, default_value = "build/audit/npn13G2_refit.lib")]
        card: PathBuf,
        /// Output folder when not run under signoff
        #[arg(long, default_value = "build/playback")]
        out: PathBuf,
    },
    /// Run one job folder (internal)
    #[command(hide = true)]
    Worker { folder: PathBuf },
}

fn main() {
    let cli = Cli::parse();
    let outcome: Result<i32> = match cli.command {
        Commands::Worker { folder } => Ok(worker::worker_main(&folder)),
        Commands::Audit { common, out } => audit::run(&common, &out).map(|_| 0),
        Commands::Playback { common, card, out } => playback::run_command(&common, &card, &out),
    };
    match outcome {
        Ok(code) => std::process::exit(code),
        Err(error) => {
            eprintln!("cuvbic: error: {error:#}");
            std::process::exit(1);
        }
    }
}
