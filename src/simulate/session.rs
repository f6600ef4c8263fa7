// libngspice session

use crate::measure::Waves;
use anyhow::{bail, Context, Result};
use std::ffi::{c_char, c_int, c_void, CStr, CString};
use std::sync::Mutex;

#[repr(C)]
struct VecValues {
    name: *const c_char,
    creal: f64,
    cimag: f64,
    is_scale: bool,
    is_complex: bool,
}

#[repr(C)]
struct VecValuesAll {
    veccount: c_int,
    vecindex: c_int,
    vecsa: *const *const VecValues,
}

type SendChar = extern "C" fn(*const c_char, c_int, *mut c_void) -> c_int;
type SendStat = extern "C" fn(*const c_char, c_int, *mut c_void) -> c_int;
type ControlledExit = extern "C" fn(c_int, bool, bool, c_int, *mut c_void) -> c_int;
type SendData = extern "C" fn(*const VecValuesAll, c_int, c_int, *mut c_void) -> c_int;
type SendInitData = extern "C" fn(*const c_void, c_int, *mut c_void) -> c_int;
type BgThreadRunning = extern "C" fn(bool, c_int, *mut c_void) -> c_int;

#[link(name = "ngspice")]
extern "C" {
    fn ngSpice_Init(
        printfcn: Option<SendChar>,
        statfcn: Option<SendStat>,
        exitfcn: Option<ControlledExit>,
        datafcn: Option<SendData>,
        initdata: Option<SendInitData>,
        bgtrun: Option<BgThreadRunning>,
        userdata: *mut c_void,
    ) -> c_int;
    fn ngSpice_Command(command: *const c_char) -> c_int;
    fn ngSpice_Circ(circarray: *const *const c_char) -> c_int;
}

/// What the callbacks gather between two commands
#[derive(Default)]
struct Shared {
    output: Vec<String>,
    errors: Vec<String>,
    exited: Option<i32>,
    wanted: Vec<String>,
    /// Column of each wanted vector in the SendData array, found on the first point
    columns: Option<Vec<Option<usize>>>,
    real: Vec<Vec<f64>>,
    imaginary: Vec<Vec<f64>>,
    echo: bool,
}

static SHARED: Mutex<Option<Shared>> = Mutex::new(None);

fn with_shared<T>(action: impl FnOnce(&mut Shared) -> T) -> T {
    let mut guard = SHARED.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    action(guard.get_or_insert_with(Shared::default))
}

extern "C" fn send_char(text: *const c_char, _id: c_int, _user: *mut c_void) -> c_int {
    if text.is_null() {
        return 0;
    }
    let line = unsafe { CStr::from_ptr(text) }.to_string_lossy().into_owned();
    with_shared(|shared| {
        if shared.echo {
            eprintln!("ngspice: {line}");
        }

        // collect the error lines
        if let Some(rest) = line.strip_prefix("stderr ") {
            if is_error_line(rest) {
                shared.errors.push(rest.to_string());
            }
        }
        shared.output.push(line);
    });
    0
}

extern "C" fn send_stat(_text: *const c_char, _id: c_int, _user: *mut c_void) -> c_int {
    0
}

extern "C" fn controlled_exit(status: c_int, _unload: bool, _quit: bool, _id: c_int, _user: *mut c_void) -> c_int {
    with_shared(|shared| shared.exited = Some(status));
    0
}

extern "C" fn send_data(values: *const VecValuesAll, _count: c_int, _id: c_int, _user: *mut c_void) -> c_int {
    if values.is_null() {
        return 0;
    }
    // list this point's vectors
    let all = unsafe { &*values };
    let vectors: Vec<&VecValues> =
        (0..all.veccount.max(0) as usize).map(|index| unsafe { &**all.vecsa.add(index) }).collect();
    with_shared(|shared| {
        if shared.wanted.is_empty() {
            return;
        }

        // map names once a run
        if shared.columns.is_none() {
            let names: Vec<String> = vectors
                .iter()
                .map(|vector| unsafe { CStr::from_ptr(vector.name) }.to_string_lossy().to_lowercase())
                .collect();
            let columns = shared.wanted.iter().map(|wanted| names.iter().position(|name| name == wanted)).collect();
            shared.columns = Some(columns);
        }

        // append the wanted values
        let columns = shared.columns.clone().unwrap_or_default();
        for (slot, column) in columns.iter().enumerate() {
            if let Some(column) = column {
                let vector = vectors[*column];
                shared.real[slot].push(vector.creal);
                shared.imaginary[slot].push(vector.cimag);
            }
        }
    });
    0
}

extern "C" fn send_init_data(_info: *const c_void, _id: c_int, _user: *mut c_void) -> c_int {
    with_shared(|shared| shared.columns = None);
    0
}

extern "C" fn bg_thread_running(_running: bool, _id: c_int, _user: *mut c_void) -> c_int {
    0
}

fn is_error_line(text: &str) -> bool {
    let lower = text.to_lowercase();
    lower.contains("error") || lower.contains("aborted") || lower.contains("timestep too small")
}

/// One libngspice instance in this process. A process holds at most one session, because
/// libngspice keeps global state.
pub struct Session {
    _private: (),
}

static STARTED: Mutex<bool> = Mutex::new(false);

impl Session {
    pub fn start(echo: bool) -> Result<Session> {
        // refuse a second session
        let mut started = STARTED.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
        if *started {
            bail!("libngspice is already started in this process");
        }

        // start libngspice with the callbacks
        with_shared(|shared| shared.echo = echo);
        let status = unsafe {
            ngSpice_Init(
                Some(send_char),
                Some(send_stat),
                Some(controlled_exit),
                Some(send_data),
                Some(send_init_data),
                Some(bg_thread_running),
                std::ptr::null_mut(),
            )
        };
        if status != 0 {
            bail!("ngSpice_Init returned {status}");
        }
        *started = true;
        let session = Session { _private: () };

        // Keep ngspice on one thread, because the library is built with OpenMP.
        session.command("set num_threads=1")?;
        Ok(session)
    }

    fn take_errors() -> (Vec<String>, Option<i32>) {
        with_shared(|shared| (std::mem::take(&mut shared.errors), shared.exited))
    }

    /// Send one command. An error line or a controlled exit fails it.
    pub fn command(&self, text: &str) -> Result<Vec<String>> {
        // clear the last output
        with_shared(|shared| {
            shared.output.clear();
            shared.errors.clear();
        });

        // send the command
        let command = CString::new(text).context("command holds a NUL byte")?;
        let status = unsafe { ngSpice_Command(command.as_ptr()) };

        // collect what it printed
        let (errors, exited) = Self::take_errors();
        let output = with_shared(|shared| std::mem::take(&mut shared.output));

        // fail on exit or error
        if let Some(code) = exited {
            bail!("ngspice asked to exit (status {code}) on `{text}`");
        }
        if status != 0 {
            bail!("ngspice refused `{text}` (status {status}): {}", errors.join(" | "));
        }
        if !errors.is_empty() {
            bail!("ngspice reported an error on `{text}`: {}", errors.join(" | "));
        }
        Ok(output)
    }

    /// Load a circuit from its lines
    pub fn circuit(&self, lines: &[String]) -> Result<()> {
        // clear the last output
        with_shared(|shared| {
            shared.output.clear();
            shared.errors.clear();
        });

        // send the lines, null ended
        let owned: Vec<CString> = lines
            .iter()
            .map(|line| CString::new(line.as_str()).context("deck line holds a NUL byte"))
            .collect::<Result<_>>()?;
        let mut pointers: Vec<*const c_char> = owned.iter().map(|line| line.as_ptr()).collect();
        pointers.push(std::ptr::null());
        let status = unsafe { ngSpice_Circ(pointers.as_ptr()) };

        // fail on exit or error
        let (errors, exited) = Self::take_errors();
        if let Some(code) = exited {
            bail!("ngspice asked to exit (status {code}) while loading the circuit");
        }
        if status != 0 || !errors.is_empty() {
            bail!("ngspice could not load the circuit (status {status}): {}", errors.join(" | "));
        }
        Ok(())
    }

    /// Run one analysis command and return the asked vectors
    pub fn analyse(&self, command: &str, vectors: &[String]) -> Result<Waves> {
        // ask for the vectors
        let wanted: Vec<String> = vectors.iter().map(|name| name.to_lowercase()).collect();
        with_shared(|shared| {
            shared.wanted = wanted.clone();
            shared.columns = None;
            shared.real = vec![Vec::new(); wanted.len()];
            shared.imaginary = vec![Vec::new(); wanted.len()];
        });

        // run and take the data
        let result = self.command(command);
        let (columns, real, imaginary) = with_shared(|shared| {
            shared.wanted.clear();
            (shared.columns.take(), std::mem::take(&mut shared.real), std::mem::take(&mut shared.imaginary))
        });

        // check every vector came
        result?;
        let columns = columns.context("the analysis sent no data")?;
        for (name, column) in wanted.iter().zip(&columns) {
            if column.is_none() {
                bail!("the analysis has no vector named {name}");
            }
        }
        Ok(Waves { names: wanted, real, imaginary })
    }

    /// The version line that ngspice prints
    pub fn version(&self) -> Result<String> {
        let output = self.command("version -s")?;
        output
            .iter()
            .map(|line| line.trim_start_matches("stdout ").trim())
            .find(|line| line.contains("ngspice"))
            .map(|line| line.trim_start_matches('*').trim().to_string())
            .context("ngspice printed no version line")
    }
}
