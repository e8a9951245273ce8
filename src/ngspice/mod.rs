// ----------------------------------------------------------------------------
// mod.rs : libngspice shared-library binding
// ----------------------------------------------------------------------------

mod ffi;
mod session;

pub use session::{Plot, Session};

use std::path::PathBuf;

// library search
pub fn library_path() -> PathBuf {
    if let Ok(path) = std::env::var("CUVBIC_LIBNGSPICE") {
        return PathBuf::from(path);
    }
    for candidate in [
        "/usr/local/lib/libngspice.so.0",
        "/usr/lib/x86_64-linux-gnu/libngspice.so.0",
        "/usr/lib/libngspice.so.0",
    ] {
        let path = PathBuf::from(candidate);
        if path.exists() {
            return path;
        }
    }
    PathBuf::from("libngspice.so.0")
}
