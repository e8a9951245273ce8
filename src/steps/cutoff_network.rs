// ----------------------------------------------------------------------------
// cutoff_network.rs : VBIC small-signal network in cut-off
// ----------------------------------------------------------------------------

use nalgebra::{Complex, SMatrix};

pub type Y2 = [[Complex<f64>; 2]; 2];

// Elements that step 1 holds fixed: the access and substrate resistances,
// the WBE split and the CJC share of the base-collector capacitance.
#[derive(Clone, Copy, Debug)]
pub struct Fixed {
    pub rbx: f64,
    pub re: f64,
    pub rcx: f64,
    pub rci: f64,
    pub rbp: f64,
    pub rs: f64,
    pub rsub: f64,
    pub csub: f64,
    pub wbe: f64,
    pub cjc_share: f64,
}

// Bias-dependent elements of one point
#[derive(Clone, Copy, Debug)]
pub struct PointElements {
    pub cje: f64,
    pub cbc: f64,
    pub ccs: f64,
    pub rbi: f64,
}

// node numbering: ports first, E and bn are ground
const B: usize = 0;
const C: usize = 1;
const BX: usize = 2;
const BI: usize = 3;
const EI: usize = 4;
const CX: usize = 5;
const CI: usize = 6;
const BP: usize = 7;
const SI: usize = 8;
const S1: usize = 9;
const NODES: usize = 10;
const GROUND: usize = usize::MAX;

struct Stamp {
    matrix: SMatrix<Complex<f64>, NODES, NODES>,
}

impl Stamp {
    fn new() -> Stamp {
        Stamp { matrix: SMatrix::zeros() }
    }

    fn add(&mut self, a: usize, b: usize, y: Complex<f64>) {
        if a != GROUND {
            self.matrix[(a, a)] += y;
        }
        if b != GROUND {
            self.matrix[(b, b)] += y;
        }
        if a != GROUND && b != GROUND {
            self.matrix[(a, b)] -= y;
            self.matrix[(b, a)] -= y;
        }
    }

    fn conductance(&mut self, a: usize, b: usize, ohms: f64) {
        self.add(a, b, Complex::new(1.0 / ohms, 0.0));
    }

    fn capacitance(&mut self, a: usize, b: usize, farads: f64, omega: f64) {
        self.add(a, b, Complex::new(0.0, omega * farads));
    }
}

// Two-port Y (port 1 base-emitter, port 2 collector-emitter, substrate at AC
// ground) of the VBIC network with every junction reverse or weakly biased.
pub fn two_port(fixed: &Fixed, cbeo: f64, cbco: f64, point: &PointElements, omega: f64) -> Option<Y2> {
    let mut stamp = Stamp::new();

    // resistances
    stamp.conductance(B, BX, fixed.rbx);
    stamp.conductance(BX, BI, point.rbi);
    stamp.conductance(GROUND, EI, fixed.re);
    stamp.conductance(C, CX, fixed.rcx);
    stamp.conductance(CX, CI, fixed.rci);
    stamp.conductance(BP, CX, fixed.rbp);
    stamp.conductance(S1, SI, fixed.rs);
    stamp.conductance(S1, GROUND, fixed.rsub);
    stamp.capacitance(S1, GROUND, fixed.csub, omega);

    // junctions
    stamp.capacitance(BI, EI, point.cje * fixed.wbe, omega);
    stamp.capacitance(BX, EI, point.cje * (1.0 - fixed.wbe), omega);
    stamp.capacitance(BI, CI, point.cbc * fixed.cjc_share, omega);
    stamp.capacitance(BX, BP, point.cbc * (1.0 - fixed.cjc_share), omega);
    stamp.capacitance(SI, BP, point.ccs, omega);

    // oxide terms between the external nodes
    stamp.capacitance(B, GROUND, cbeo, omega);
    stamp.capacitance(B, C, cbco, omega);

    // reduce to the ports
    let inner = stamp.matrix.fixed_view::<8, 8>(2, 2).into_owned();
    let coupling = stamp.matrix.fixed_view::<8, 2>(2, 0).into_owned();
    let lu = inner.lu();
    let solved = lu.solve(&coupling)?;
    let ports = stamp.matrix.fixed_view::<2, 2>(0, 0).into_owned() - stamp.matrix.fixed_view::<2, 8>(0, 2) * solved;
    let y = [[ports[(0, 0)], ports[(0, 1)]], [ports[(1, 0)], ports[(1, 1)]]];
    if y.iter().flatten().all(|v| v.re.is_finite() && v.im.is_finite()) {
        Some(y)
    } else {
        None
    }
}

// Low-frequency readings of one two-port
pub fn cin(y: &Y2, omega: f64) -> f64 {
    (y[0][0] + y[0][1]).im / omega
}

pub fn cfb(y: &Y2, omega: f64) -> f64 {
    -y[0][1].im / omega
}

pub fn cout(y: &Y2, omega: f64) -> f64 {
    (y[1][1] + y[0][1]).im / omega
}

#[cfg(test)]
mod tests {
    use super::*;

    fn fixed() -> Fixed {
        Fixed { rbx: 25.9, re: 28.5, rcx: 52.0, rci: 51.6, rbp: 22.0, rs: 1.0, rsub: 400.0, csub: 21.5e-15, wbe: 1.0, cjc_share: 0.3 }
    }

    #[test]
    fn low_frequency_readings_are_the_capacitance_sums() {
        let point = PointElements { cje: 2.2e-15, cbc: 1.27e-15, ccs: 1.5e-15, rbi: 82.0 };
        let omega = 2.0 * std::f64::consts::PI * 1e6;
        let y = two_port(&fixed(), 0.2e-15, 0.59e-15, &point, omega).unwrap();
        assert!((cin(&y, omega) - 2.4e-15).abs() < 1e-20);
        assert!((cfb(&y, omega) - 1.86e-15).abs() < 1e-20);
        assert!((cout(&y, omega) - 1.5e-15).abs() < 1e-19);
    }

    #[test]
    fn oxide_adds_no_input_conductance() {
        let point = PointElements { cje: 2.2e-15, cbc: 1.27e-15, ccs: 1.5e-15, rbi: 82.0 };
        let omega = 2.0 * std::f64::consts::PI * 50e9;
        let bare = two_port(&fixed(), 0.0, 0.59e-15, &point, omega).unwrap();
        let oxide = two_port(&fixed(), 0.2e-15, 0.59e-15, &point, omega).unwrap();
        let shift = (oxide[0][0] + oxide[0][1]) - (bare[0][0] + bare[0][1]);
        assert!(shift.re.abs() < 1e-12 * shift.im.abs());
        assert!((shift.im / omega - 0.2e-15).abs() < 1e-24);
    }
}
