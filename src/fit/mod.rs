// ----------------------------------------------------------------------------
// mod.rs : least-squares fitting library
// ----------------------------------------------------------------------------

pub mod linear;
pub mod lm;

pub use linear::fit_line;
pub use lm::{fit, Form, Options, Param, Status};
