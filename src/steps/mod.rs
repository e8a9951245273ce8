// ----------------------------------------------------------------------------
// mod.rs : extraction steps of the method
// ----------------------------------------------------------------------------

pub mod cutoff_network;
pub mod junction_cap;

// Node voltages with the emitter at ground
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bias {
    pub vb: f64,
    pub vc: f64,
    pub vs: f64,
}

impl Bias {
    pub fn new(vbe: f64, vbc: f64, vcs: f64) -> Bias {
        let vc = vbe - vbc;
        Bias { vb: vbe, vc, vs: vc - vcs }
    }

    // Substrate at the lowest terminal potential, less any extra reverse bias
    pub fn from_junctions(vbe: f64, vbc: f64, extra: f64) -> Bias {
        let vc = vbe - vbc;
        Bias { vb: vbe, vc, vs: 0f64.min(vbe).min(vc) - extra }
    }

    pub fn vbe(&self) -> f64 {
        self.vb
    }

    pub fn vbc(&self) -> f64 {
        self.vb - self.vc
    }

    pub fn vcs(&self) -> f64 {
        self.vc - self.vs
    }

    pub fn label(&self) -> String {
        format!("vbe={:.4},vbc={:.4},vcs={:.4}", self.vbe(), self.vbc(), self.vcs())
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum StepStatus {
    Converged,
    NotConverged,
    Failed,
}

impl std::fmt::Display for StepStatus {
    fn fmt(&self, formatter: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        formatter.write_str(match self {
            StepStatus::Converged => "converged",
            StepStatus::NotConverged => "not converged",
            StepStatus::Failed => "failed",
        })
    }
}
