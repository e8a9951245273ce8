// ----------------------------------------------------------------------------
// session.rs : one loaded libngspice with its callbacks
// ----------------------------------------------------------------------------

use super::ffi;
use anyhow::{anyhow, bail, Context, Result};
use libloading::Library;
use std::ffi::{CStr, CString};
use std::os::raw::{c_char, c_int, c_void};
use std::path::Path;
use std::sync::atomic::{AtomicBool, Ordering};
use std::sync::Mutex;

#[derive(Clone, Debug, Default)]
pub struct Vector {
    pub name: String,
    pub complex: bool,
    pub real: Vec<f64>,
    pub imag: Vec<f64>,
}

#[derive(Clone, Debug, Default)]
pub struct Plot {
    pub name: String,
    pub vectors: Vec<Vector>,
}

impl Plot {
    pub fn rows(&self) -> usize {
        self.vectors.first().map(|v| v.real.len()).unwrap_or(0)
    }

    pub fn vector(&self, name: &str) -> Option<&Vector> {
        self.vectors.iter().find(|v| v.name.eq_ignore_ascii_case(name))
    }
}

// callback state
#[derive(Default)]
struct Capture {
    stdout: Vec<String>,
    errors: Vec<String>,
    plots: Vec<Plot>,
    exit_status: Option<i32>,
}

static CAPTURE: Mutex<Option<Capture>> = Mutex::new(None);
static OPENED: AtomicBool = AtomicBool::new(false);

fn with_capture<F: FnOnce(&mut Capture)>(action: F) {
    if let Ok(mut guard) = CAPTURE.lock() {
        if let Some(capture) = guard.as_mut() {
            action(capture);
        }
    }
}

unsafe fn text(pointer: *const c_char) -> String {
    if pointer.is_null() {
        return String::new();
    }
    CStr::from_ptr(pointer).to_string_lossy().into_owned()
}

// An error line is any stderr line that names an error; ngspice returns 0 from
// most commands that failed, so the printed text is the only reliable sign.
fn is_error_line(line: &str) -> bool {
    let lower = line.to_ascii_lowercase();
    lower.contains("error") || lower.contains("fatal") || lower.contains("aborted")
}

unsafe extern "C" fn on_char(line: *mut c_char, _id: c_int, _user: *mut c_void) -> c_int {
    let line = text(line);
    if std::env::var_os("CUVBIC_ECHO").is_some() {
        eprintln!("{line}");
    }
    with_capture(|capture| {
        if let Some(rest) = line.strip_prefix("stderr ") {
            if is_error_line(rest) {
                capture.errors.push(rest.to_string());
            }
        } else if let Some(rest) = line.strip_prefix("stdout ") {
            capture.stdout.push(rest.to_string());
        } else {
            capture.stdout.push(line);
        }
    });
    0
}

unsafe extern "C" fn on_stat(_text: *mut c_char, _id: c_int, _user: *mut c_void) -> c_int {
    0
}

unsafe extern "C" fn on_exit(status: c_int, _immediate: bool, _quit: bool, _id: c_int, _user: *mut c_void) -> c_int {
    with_capture(|capture| capture.exit_status = Some(status));
    0
}

unsafe extern "C" fn on_init_data(info: *mut ffi::VecInfoAll, _id: c_int, _user: *mut c_void) -> c_int {
    if info.is_null() {
        return 0;
    }
    let info = &*info;
    let mut plot = Plot { name: text(info.name), vectors: Vec::new() };
    for index in 0..info.veccount.max(0) as usize {
        let entry = *info.vecs.add(index);
        if entry.is_null() {
            continue;
        }
        let entry = &*entry;
        plot.vectors.push(Vector {
            name: text(entry.vecname),
            complex: !entry.is_real,
            real: Vec::new(),
            imag: Vec::new(),
        });
    }
    with_capture(|capture| capture.plots.push(plot));
    0
}

unsafe extern "C" fn on_data(values: *mut ffi::VecValuesAll, count: c_int, _id: c_int, _user: *mut c_void) -> c_int {
    if values.is_null() {
        return 0;
    }
    let values = &*values;
    let total = values.veccount.min(count).max(0) as usize;
    with_capture(|capture| {
        let Some(plot) = capture.plots.last_mut() else { return };
        for index in 0..total {
            let entry = *values.vecsa.add(index);
            if entry.is_null() {
                continue;
            }
            let entry = &*entry;
            let name = text(entry.name);
            let slot = match plot.vectors.get_mut(index) {
                Some(vector) if vector.name == name => Some(vector),
                _ => plot.vectors.iter_mut().find(|v| v.name == name),
            };
            if let Some(vector) = slot {
                vector.real.push(entry.creal);
                vector.imag.push(entry.cimag);
                vector.complex |= entry.is_complex;
            }
        }
    });
    0
}

unsafe extern "C" fn on_thread(_running: bool, _id: c_int, _user: *mut c_void) -> c_int {
    0
}

pub struct Session {
    _library: Library,
    command: ffi::NgSpiceCommand,
    exited: bool,
}

impl Session {
    // One session per process, because libngspice keeps global state.
    pub fn open(library: &Path) -> Result<Session> {
        if OPENED.swap(true, Ordering::SeqCst) {
            bail!("a libngspice session is already open in this process");
        }
        *CAPTURE.lock().map_err(|_| anyhow!("capture lock poisoned"))? = Some(Capture::default());

        let library_handle = unsafe { Library::new(library) }
            .with_context(|| format!("cannot load libngspice from {}", library.display()))?;
        let (init, command) = unsafe {
            let init: libloading::Symbol<ffi::NgSpiceInit> = library_handle
                .get(b"ngSpice_Init\0")
                .context("libngspice has no ngSpice_Init")?;
            let command: libloading::Symbol<ffi::NgSpiceCommand> = library_handle
                .get(b"ngSpice_Command\0")
                .context("libngspice has no ngSpice_Command")?;
            (*init, *command)
        };

        // SendData fires only when SendInitData is registered too
        let status = unsafe {
            init(
                Some(on_char),
                Some(on_stat),
                Some(on_exit),
                Some(on_data),
                Some(on_init_data),
                Some(on_thread),
                std::ptr::null_mut(),
            )
        };
        if status != 0 {
            bail!("ngSpice_Init returned {status}");
        }
        let mut session = Session { _library: library_handle, command, exited: false };
        session.check("ngSpice_Init")?;
        Ok(session)
    }

    pub fn command(&mut self, line: &str) -> Result<()> {
        if self.exited {
            bail!("ngspice has exited; '{line}' not sent");
        }
        with_capture(|capture| capture.errors.clear());
        let text = CString::new(line).context("command holds a NUL byte")?;
        let status = unsafe { (self.command)(text.as_ptr()) };
        self.check(line)?;
        if status != 0 {
            bail!("ngspice command '{line}' returned {status}");
        }
        Ok(())
    }

    fn check(&mut self, line: &str) -> Result<()> {
        let mut errors = Vec::new();
        let mut exit_status = None;
        with_capture(|capture| {
            errors = std::mem::take(&mut capture.errors);
            exit_status = capture.exit_status;
        });
        if let Some(status) = exit_status {
            self.exited = true;
            bail!("ngspice exited with status {status} at '{line}'");
        }
        if !errors.is_empty() {
            bail!("ngspice error at '{line}': {}", errors.join(" | "));
        }
        Ok(())
    }

    pub fn take_output(&mut self) -> Vec<String> {
        let mut lines = Vec::new();
        with_capture(|capture| lines = std::mem::take(&mut capture.stdout));
        lines
    }

    pub fn take_plots(&mut self) -> Vec<Plot> {
        let mut plots = Vec::new();
        with_capture(|capture| plots = std::mem::take(&mut capture.plots));
        plots
    }
}
