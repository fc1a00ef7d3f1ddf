use std::collections::hash_map::Entry;
use std::collections::{HashMap, HashSet};
use std::fmt;
use std::fs;
use std::io;
use std::os::unix::ffi::OsStrExt;
use std::os::unix::process::{CommandExt, ExitStatusExt};
use std::path::{Path, PathBuf};
use std::process::{Child, Command, ExitStatus, Stdio};
use std::sync::atomic::{AtomicU64, AtomicUsize, Ordering};
use std::sync::{Arc, Condvar, Mutex, MutexGuard};
use std::thread;
use std::time::{Duration, Instant};

use anyhow::{anyhow, bail, Context, Result};
use sha2::{Digest, Sha256};

use crate::parse::{parse_log, Log};

const KIT: &str = "ihp-sg13g2";

static SEQUENCE: AtomicU64 = AtomicU64::new(0);

#[derive(Clone, Debug)]
pub struct Job {
    pub label: String,
    pub deck: String,
    pub may_fail: Vec<String>,
    pub expect: Vec<String>,
}

/// Workers allowed for each core this process may use.
pub const WORKERS_PER_CORE: usize = 4;

/// ngspice processes at once: the number asked for, or the cores.
pub fn workers(jobs: Option<usize>) -> Result<usize> {
    workers_on(jobs, std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1))
}

fn workers_on(jobs: Option<usize>, cores: usize) -> Result<usize> {
    let Some(jobs) = jobs else { return Ok(cores) };
    let bound = WORKERS_PER_CORE * cores;
    if jobs == 0 {
        bail!("-j 0 leaves no worker to run ngspice");
    }
    if jobs > bound {
        bail!(
            "-j {jobs} is past the bound of {bound} workers ({WORKERS_PER_CORE} for each of the {cores} cores this process may use): every worker runs its own ngspice process, and more workers than that only queue for the same cores"
        );
    }
    Ok(jobs)
}

#[derive(Clone, Debug)]
pub struct PoolConfig {
    pub build: PathBuf,
    pub workers: usize,
    pub guard: Duration,
    pub ngspice: String,
    pub pdk_root: Option<PathBuf>,
    /// refuse every job after the first failed one
    pub stop_after_failure: bool,
    /// print a progress line on stderr for each finished step
    pub progress: bool,
}

impl PoolConfig {
    pub fn new(build: impl Into<PathBuf>, workers: usize, guard: Duration) -> PoolConfig {
        PoolConfig {
            build: build.into(),
            workers,
            guard,
            ngspice: "ngspice".to_string(),
            pdk_root: None,
            stop_after_failure: false,
            progress: false,
        }
    }
}

/// One job as the pool served it: transients counted in its log, and the
/// CPU of its ngspice process (zero when the cache served it).
#[derive(Clone, Debug)]
pub struct Record {
    pub label: String,
    pub transients: usize,
    pub cpu_seconds: f64,
    pub cached: bool,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Stats {
    /// ngspice processes that have ended
    pub ran: usize,
    pub cached: usize,
    pub merged: usize,
    pub failed: usize,
    /// ngspice processes started and not ended yet
    pub running: usize,
    pub cpu_seconds: f64,
}

impl Stats {
    /// The counts of a progress line.
    pub fn progress(&self) -> String {
        format!(
            "jobs {} done ({} ran, {} cached), {} running, {} failed",
            self.ran + self.cached,
            self.ran,
            self.cached,
            self.running,
            self.failed
        )
    }

    /// The jobs served since `before`, with the processes running now.
    pub fn since(&self, before: &Stats) -> Stats {
        Stats {
            ran: self.ran - before.ran,
            cached: self.cached - before.cached,
            merged: self.merged - before.merged,
            failed: self.failed - before.failed,
            running: self.running,
            cpu_seconds: self.cpu_seconds - before.cpu_seconds,
        }
    }
}

pub struct Pool {
    config: PoolConfig,
    pdk_root: PathBuf,
    models: PathBuf,
    spiceinit: String,
    prefix: Sha256,
    cache: PathBuf,
    runs: PathBuf,
    /// workers not serving a job, over every call at once
    free: Mutex<usize>,
    freed: Condvar,
    files: Mutex<HashMap<PathBuf, Arc<KeyFile>>>,
    running: Mutex<HashMap<String, Arc<Slot>>>,
    counts: Mutex<Stats>,
    records: Mutex<Vec<Record>>,
    children_at_start: f64,
    /// the first failure, once the pool stops after one
    stopped: Mutex<Option<String>>,
    refused: Mutex<HashSet<String>>,
}

struct KeyFile {
    digest: [u8; 32],
    references: Vec<PathBuf>,
}

#[derive(Default)]
struct Slot {
    outcome: Mutex<Option<Outcome>>,
    ready: Condvar,
}

type Outcome = Result<Arc<Fetched>, Arc<String>>;

struct Fetched {
    text: String,
    origin: Origin,
}

enum Origin {
    Entry(PathBuf),
    Folder(PathBuf),
}

impl fmt::Display for Origin {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Origin::Entry(path) => write!(formatter, "cache entry {}", path.display()),
            Origin::Folder(path) => write!(formatter, "run folder {}", path.display()),
        }
    }
}

impl Pool {
    pub fn new(config: PoolConfig) -> Result<Pool> {
        if config.workers == 0 {
            bail!("a pool needs at least one worker");
        }

        // kit root and startup file
        let pdk_root = match &config.pdk_root {
            Some(root) => root.clone(),
            None => std::env::var_os("PDK_ROOT")
                .map(PathBuf::from)
                .ok_or_else(|| anyhow!("PDK_ROOT is not set"))?,
        };
        let ngspice_folder = pdk_root.join(KIT).join("libs.tech/ngspice");
        let models = ngspice_folder.join("models");
        let spiceinit_path = ngspice_folder.join(".spiceinit");
        let spiceinit = fs::read_to_string(&spiceinit_path)
            .with_context(|| format!("cannot read {}", spiceinit_path.display()))?;

        let version = ngspice_version(&config.ngspice)?;

        // fixed part of every key
        let mut prefix = Sha256::new();
        add_part(&mut prefix, "key", b"nejit pool 1");
        add_part(&mut prefix, "ngspice", version.as_bytes());
        add_part(&mut prefix, "pdk_root", pdk_root.as_os_str().as_bytes());
        add_part(&mut prefix, "spiceinit", spiceinit.as_bytes());
        for osdi in osdi_paths(&spiceinit, &pdk_root) {
            let bytes = fs::read(&osdi).with_context(|| {
                format!(
                    "cannot read OSDI file {} loaded by {}",
                    osdi.display(),
                    spiceinit_path.display()
                )
            })?;
            add_part(&mut prefix, "osdi", osdi.as_os_str().as_bytes());
            add_part(&mut prefix, "osdi sha256", &Sha256::digest(&bytes));
        }

        let cache = config.build.join("cache");
        let runs = config.build.join("runs");
        for folder in [&cache, &runs] {
            fs::create_dir_all(folder)
                .with_context(|| format!("cannot create {}", folder.display()))?;
        }

        let children_at_start =
            children_cpu_seconds().context("getrusage(RUSAGE_CHILDREN) failed")?;

        Ok(Pool {
            free: Mutex::new(config.workers),
            freed: Condvar::new(),
            config,
            pdk_root,
            models,
            spiceinit,
            prefix,
            cache,
            runs,
            files: Mutex::new(HashMap::new()),
            running: Mutex::new(HashMap::new()),
            counts: Mutex::new(Stats::default()),
            records: Mutex::new(Vec::new()),
            children_at_start,
            stopped: Mutex::new(None),
            refused: Mutex::new(HashSet::new()),
        })
    }

    pub fn key(&self, deck: &str) -> Result<String> {
        let mut hasher = self.prefix.clone();
        add_part(&mut hasher, "deck", deck.as_bytes());

        let mut seen = HashSet::new();
        for name in references(deck) {
            let path = self.resolve(&name, None)?;
            self.add_file(&path, &mut seen, &mut hasher)?;
        }

        Ok(hex(&hasher.finalize()))
    }

    pub fn run(&self, jobs: &[Job]) -> Vec<Result<Log>> {
        let keys: Vec<Result<String>> = jobs.iter().map(|job| self.key(&job.deck)).collect();

        // merge equal keys
        let mut leaders: HashMap<&str, usize> = HashMap::new();
        let mut merged = 0;
        for (index, key) in keys.iter().enumerate() {
            if let Ok(key) = key {
                match leaders.entry(key.as_str()) {
                    Entry::Vacant(vacant) => {
                        vacant.insert(index);
                    }
                    Entry::Occupied(_) => merged += 1,
                }
            }
        }
        self.counts().merged += merged;

        let unique: Vec<(&str, usize)> = leaders.into_iter().collect();
        let outcomes = self.serve(&unique, jobs);

        let results: Vec<Result<Log>> = jobs
            .iter()
            .zip(&keys)
            .map(|(job, key)| {
                let key = key
                    .as_ref()
                    .map_err(|error| anyhow!("job {}: {error:#}", job.label))?;
                match &outcomes[key.as_str()] {
                    Ok(fetched) => check(job, &fetched.text).map_err(|reason| {
                        anyhow!("job {}: {reason} ({})", job.label, fetched.origin)
                    }),
                    Err(reason) => Err(anyhow!("job {}: {reason}", job.label)),
                }
            })
            .collect();

        // a job refused after an earlier failure is not counted again
        let refused = self.refused.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
        let failures: Vec<&anyhow::Error> = results
            .iter()
            .zip(&keys)
            .filter(|(_, key)| !key.as_ref().is_ok_and(|key| refused.contains(key)))
            .filter_map(|(result, _)| result.as_ref().err())
            .collect();
        drop(refused);
        self.counts().failed += failures.len();
        if let Some(first) = failures.first() {
            self.stop(&format!("{first:#}"));
        }
        results
    }

    /// Fetches every unique key on threads of this call, as many as the
    /// keys up to the workers. A worker is taken from the pool's free count
    /// for each key, so calls at once still share `workers` between them.
    fn serve<'k>(&self, unique: &[(&'k str, usize)], jobs: &[Job]) -> HashMap<&'k str, Outcome> {
        let next = AtomicUsize::new(0);
        let outcomes = Mutex::new(HashMap::new());
        thread::scope(|scope| {
            for index in 0..unique.len().min(self.config.workers) {
                let serving = || {
                    while let Some(&(key, job)) = unique.get(next.fetch_add(1, Ordering::SeqCst)) {
                        let worker = Worker::take(self);
                        let outcome = self.fetch(&jobs[job], key);
                        drop(worker);
                        outcomes.lock().unwrap_or_else(|poisoned| poisoned.into_inner()).insert(key, outcome);
                    }
                };
                thread::Builder::new()
                    .name(format!("ngspice-{index}"))
                    .spawn_scoped(scope, serving)
                    .expect("cannot start a worker thread");
            }
        });
        outcomes.into_inner().unwrap_or_else(|poisoned| poisoned.into_inner())
    }

    /// Prints a progress line for a finished step on stderr, where the
    /// pool was asked to.
    pub fn progress(&self, step: &str) {
        if self.config.progress {
            eprintln!("progress: {step}: {}", self.stats().progress());
        }
    }

    fn stop(&self, failure: &str) {
        if self.config.stop_after_failure {
            self.stopped
                .lock()
                .unwrap_or_else(|poisoned| poisoned.into_inner())
                .get_or_insert_with(|| failure.to_string());
        }
    }

    pub fn stats(&self) -> Stats {
        let mut stats = self.counts().clone();
        let children = children_cpu_seconds().expect("getrusage(RUSAGE_CHILDREN) failed");
        stats.cpu_seconds = children - self.children_at_start;
        stats
    }

    /// Every job served so far, in the order they ended.
    pub fn records(&self) -> Vec<Record> {
        self.records.lock().unwrap_or_else(|poisoned| poisoned.into_inner()).clone()
    }

    fn record(&self, job: &Job, text: &str, cpu_seconds: f64, cached: bool) {
        let transients = text.lines().filter(|line| line.starts_with("Doing analysis at TEMP")).count();
        self.records
            .lock()
            .unwrap_or_else(|poisoned| poisoned.into_inner())
            .push(Record { label: job.label.clone(), transients, cpu_seconds, cached });
    }

    fn counts(&self) -> MutexGuard<'_, Stats> {
        self.counts
            .lock()
            .unwrap_or_else(|poisoned| poisoned.into_inner())
    }

    fn resolve(&self, name: &str, from: Option<&Path>) -> Result<PathBuf> {
        let path = Path::new(name);
        let mut candidates = Vec::new();
        if path.is_absolute() {
            candidates.push(path.to_path_buf());
        } else {
            if let Some(folder) = from.and_then(Path::parent) {
                candidates.push(folder.join(path));
            }
            candidates.push(self.models.join(path));
        }

        if let Some(found) = candidates.iter().find(|candidate| candidate.is_file()) {
            return Ok(found.clone());
        }
        let place = match from {
            Some(file) => file.display().to_string(),
            None => "the deck".to_string(),
        };
        let looked: Vec<String> = candidates
            .iter()
            .map(|candidate| candidate.display().to_string())
            .collect();
        bail!(
            "include file {name} named in {place} not found (looked for {})",
            looked.join(", ")
        )
    }

    fn add_file(
        &self,
        path: &Path,
        seen: &mut HashSet<PathBuf>,
        hasher: &mut Sha256,
    ) -> Result<()> {
        if !seen.insert(path.to_path_buf()) {
            return Ok(());
        }

        let file = self.key_file(path)?;
        add_part(hasher, "file", path.as_os_str().as_bytes());
        add_part(hasher, "file sha256", &file.digest);
        for reference in &file.references {
            self.add_file(reference, seen, hasher)?;
        }
        Ok(())
    }

    fn key_file(&self, path: &Path) -> Result<Arc<KeyFile>> {
        if let Some(file) = self
            .files
            .lock()
            .unwrap_or_else(|poisoned| poisoned.into_inner())
            .get(path)
        {
            return Ok(file.clone());
        }

        let bytes = fs::read(path)
            .with_context(|| format!("cannot read include file {}", path.display()))?;
        let references = references(&String::from_utf8_lossy(&bytes))
            .iter()
            .map(|name| self.resolve(name, Some(path)))
            .collect::<Result<Vec<_>>>()?;
        let file = Arc::new(KeyFile {
            digest: Sha256::digest(&bytes).into(),
            references,
        });

        let mut files = self
            .files
            .lock()
            .unwrap_or_else(|poisoned| poisoned.into_inner());
        Ok(files.entry(path.to_path_buf()).or_insert(file).clone())
    }

    fn fetch(&self, job: &Job, key: &str) -> Outcome {
        // join a run of the same key from another call
        let slot = {
            let mut running = self
                .running
                .lock()
                .unwrap_or_else(|poisoned| poisoned.into_inner());
            if let Some(slot) = running.get(key) {
                let slot = slot.clone();
                drop(running);
                self.counts().merged += 1;
                return slot.wait();
            }
            let slot = Arc::new(Slot::default());
            running.insert(key.to_string(), slot.clone());
            slot
        };

        let claim = Claim {
            pool: self,
            key,
            slot,
        };
        let outcome = self.produce(job, key);
        claim.publish(outcome.clone());
        outcome
    }

    fn produce(&self, job: &Job, key: &str) -> Outcome {
        let stopped = self.stopped.lock().unwrap_or_else(|poisoned| poisoned.into_inner()).clone();
        if let Some(failure) = stopped {
            self.refused
                .lock()
                .unwrap_or_else(|poisoned| poisoned.into_inner())
                .insert(key.to_string());
            return Err(Arc::new(format!("not run, because an earlier job failed: {failure}")));
        }

        let entry = self.cache.join(format!("{key}.entry"));
        match read_entry(&entry) {
            Ok(Some(text)) => {
                self.counts().cached += 1;
                self.record(job, &text, 0.0, true);
                return Ok(Arc::new(Fetched {
                    text,
                    origin: Origin::Entry(entry),
                }));
            }
            Ok(None) => {}
            Err(error) => return Err(Arc::new(format!("{error:#}"))),
        }

        self.simulate(job, key, &entry)
            .map(Arc::new)
            .map_err(|error| Arc::new(format!("{error:#}")))
    }

    fn simulate(&self, job: &Job, key: &str, entry: &Path) -> Result<Fetched> {
        let folder = self.run_folder(key)?;
        let fail = |message: String| anyhow!("{message} in run folder {}", folder.display());

        // scratch folder
        fs::write(folder.join("deck.sp"), &job.deck)
            .map_err(|error| fail(format!("cannot write deck.sp: {error}")))?;
        fs::write(folder.join(".spiceinit"), &self.spiceinit)
            .map_err(|error| fail(format!("cannot write .spiceinit: {error}")))?;
        // the two streams go to separate files: ngspice writes stderr unbuffered,
        // and a shared file would splice its lines into the middle of stdout lines
        let log_path = folder.join("deck.log");
        let err_path = folder.join("deck.err");
        let log = fs::File::create(&log_path)
            .map_err(|error| fail(format!("cannot create deck.log: {error}")))?;
        let err = fs::File::create(&err_path)
            .map_err(|error| fail(format!("cannot create deck.err: {error}")))?;

        // ngspice
        let mut command = Command::new(&self.config.ngspice);
        command
            .arg("-b")
            .arg("deck.sp")
            .current_dir(&folder)
            .env("PDK", KIT)
            .env("PDK_ROOT", &self.pdk_root)
            .stdin(Stdio::null())
            .stdout(log)
            .stderr(err);
        die_with_parent(&mut command);
        let mut child = command
            .spawn()
            .map_err(|error| fail(format!("cannot start {}: {error}", self.config.ngspice)))?;
        let _running = Running::start(self);
        let (status, cpu_seconds) = self
            .watch(&mut child)
            .map_err(|error| fail(format!("{error:#}")))?;

        let mut bytes =
            fs::read(&log_path).map_err(|error| fail(format!("cannot read deck.log: {error}")))?;
        let errors =
            fs::read(&err_path).map_err(|error| fail(format!("cannot read deck.err: {error}")))?;
        if !bytes.is_empty() && !bytes.ends_with(b"\n") {
            bytes.push(b'\n');
        }
        bytes.extend_from_slice(&errors);
        let text = String::from_utf8_lossy(&bytes).into_owned();
        self.record(job, &text, cpu_seconds, false);
        if !status.success() {
            let detail = match parse_log(&text, &job.may_fail) {
                Ok(_) => String::new(),
                Err(error) => format!(" ({error})"),
            };
            return Err(fail(format!("ngspice ended with {status}{detail}")));
        }

        // keep the folder for inspection when the log is rejected
        if check(job, &text).is_err() {
            return Ok(Fetched {
                text,
                origin: Origin::Folder(folder.clone()),
            });
        }

        write_entry(entry, &text).map_err(|error| fail(format!("{error:#}")))?;
        fs::remove_dir_all(&folder)
            .with_context(|| format!("cannot remove run folder {}", folder.display()))?;
        Ok(Fetched {
            text,
            origin: Origin::Entry(entry.to_path_buf()),
        })
    }

    fn run_folder(&self, key: &str) -> Result<PathBuf> {
        loop {
            let number = SEQUENCE.fetch_add(1, Ordering::Relaxed);
            let folder = self
                .runs
                .join(format!("{}-{}-{number}", &key[..12], std::process::id()));
            match fs::create_dir(&folder) {
                Ok(()) => return Ok(folder),
                Err(error) if error.kind() == io::ErrorKind::AlreadyExists => continue,
                Err(error) => {
                    return Err(error)
                        .with_context(|| format!("cannot create run folder {}", folder.display()))
                }
            }
        }
    }

    /// Waits for ngspice under the guard, and returns its status and CPU time.
    /// The child is reaped by wait4 so that its own resource use can be read.
    fn watch(&self, child: &mut Child) -> Result<(ExitStatus, f64)> {
        let pid = child.id() as libc::pid_t;
        let start = Instant::now();
        let mut pause = Duration::from_millis(2);
        loop {
            if let Some(done) = reap(pid, false)? {
                return Ok(done);
            }

            let elapsed = start.elapsed();
            if elapsed >= self.config.guard {
                child.kill().context("cannot kill ngspice")?;
                reap(pid, true)?;
                bail!("killed after {} s", self.config.guard.as_secs_f64());
            }

            thread::sleep(pause.min(self.config.guard - elapsed));
            pause = (pause * 2).min(Duration::from_millis(50));
        }
    }
}

/// One of the pool's workers, given back when dropped.
struct Worker<'a> {
    pool: &'a Pool,
}

impl<'a> Worker<'a> {
    fn take(pool: &'a Pool) -> Worker<'a> {
        let mut free = pool.free.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
        while *free == 0 {
            free = pool.freed.wait(free).unwrap_or_else(|poisoned| poisoned.into_inner());
        }
        *free -= 1;
        Worker { pool }
    }
}

impl Drop for Worker<'_> {
    fn drop(&mut self) {
        *self.pool.free.lock().unwrap_or_else(|poisoned| poisoned.into_inner()) += 1;
        self.pool.freed.notify_one();
    }
}

/// Counts a process as running until it is dropped, then as ran.
struct Running<'a> {
    pool: &'a Pool,
}

impl<'a> Running<'a> {
    fn start(pool: &'a Pool) -> Running<'a> {
        pool.counts().running += 1;
        Running { pool }
    }
}

impl Drop for Running<'_> {
    fn drop(&mut self) {
        let mut counts = self.pool.counts();
        counts.running -= 1;
        counts.ran += 1;
    }
}

/// Has the kernel kill ngspice with SIGKILL when nejit dies, so that a
/// killed run leaves no process behind. The signal follows the thread that
/// forked, not the process, which holds here because the thread that starts
/// ngspice waits for it to end before it ends itself.
fn die_with_parent(command: &mut Command) {
    let parent = unsafe { libc::getpid() };
    unsafe {
        command.pre_exec(move || {
            if libc::prctl(libc::PR_SET_PDEATHSIG, libc::SIGKILL as libc::c_ulong) != 0 {
                return Err(io::Error::last_os_error());
            }
            // nejit may have died before the signal was armed
            if libc::getppid() != parent {
                return Err(io::Error::from_raw_os_error(libc::ESRCH));
            }
            Ok(())
        });
    }
}

fn reap(pid: libc::pid_t, block: bool) -> Result<Option<(ExitStatus, f64)>> {
    let mut status: libc::c_int = 0;
    let mut usage = std::mem::MaybeUninit::<libc::rusage>::zeroed();
    let flags = if block { 0 } else { libc::WNOHANG };
    let reaped = unsafe { libc::wait4(pid, &mut status, flags, usage.as_mut_ptr()) };
    if reaped < 0 {
        return Err(io::Error::last_os_error()).context("cannot poll ngspice");
    }
    if reaped == 0 {
        return Ok(None);
    }
    let usage = unsafe { usage.assume_init() };
    Ok(Some((ExitStatus::from_raw(status), seconds(usage.ru_utime) + seconds(usage.ru_stime))))
}

fn seconds(time: libc::timeval) -> f64 {
    time.tv_sec as f64 + time.tv_usec as f64 * 1e-6
}

impl Slot {
    fn wait(&self) -> Outcome {
        let mut outcome = self
            .outcome
            .lock()
            .unwrap_or_else(|poisoned| poisoned.into_inner());
        loop {
            if let Some(outcome) = outcome.as_ref() {
                return outcome.clone();
            }
            outcome = self
                .ready
                .wait(outcome)
                .unwrap_or_else(|poisoned| poisoned.into_inner());
        }
    }
}

struct Claim<'a> {
    pool: &'a Pool,
    key: &'a str,
    slot: Arc<Slot>,
}

impl Claim<'_> {
    fn publish(&self, outcome: Outcome) {
        let mut stored = self
            .slot
            .outcome
            .lock()
            .unwrap_or_else(|poisoned| poisoned.into_inner());
        if stored.is_none() {
            *stored = Some(outcome);
        }
        self.slot.ready.notify_all();
    }
}

// a panic while the key is claimed must still release the jobs waiting for it, or
// they would block for good
impl Drop for Claim<'_> {
    fn drop(&mut self) {
        self.publish(Err(Arc::new("the run of this key panicked".to_string())));
        self.pool
            .running
            .lock()
            .unwrap_or_else(|poisoned| poisoned.into_inner())
            .remove(self.key);
    }
}

fn check(job: &Job, text: &str) -> std::result::Result<Log, String> {
    let log = parse_log(text, &job.may_fail).map_err(|error| error.to_string())?;
    let missing: Vec<&str> = job
        .expect
        .iter()
        .filter(|name| !log.has(name))
        .map(String::as_str)
        .collect();
    if !missing.is_empty() {
        return Err(format!(
            "expected {} missing from the log",
            missing.join(", ")
        ));
    }
    Ok(log)
}

fn read_entry(path: &Path) -> Result<Option<String>> {
    let bytes = match fs::read(path) {
        Ok(bytes) => bytes,
        Err(error) if error.kind() == io::ErrorKind::NotFound => return Ok(None),
        Err(error) => {
            return Err(error)
                .with_context(|| format!("cannot read cache entry {}", path.display()))
        }
    };
    if let Some(text) = decode_entry(&bytes) {
        return Ok(Some(text));
    }

    match fs::remove_file(path) {
        Ok(()) => Ok(None),
        Err(error) if error.kind() == io::ErrorKind::NotFound => Ok(None),
        Err(error) => Err(error)
            .with_context(|| format!("cannot remove damaged cache entry {}", path.display())),
    }
}

fn decode_entry(bytes: &[u8]) -> Option<String> {
    let text = std::str::from_utf8(bytes).ok()?;
    let (head, log) = text.split_once('\n')?;
    let digest = head.strip_prefix("sha256 ")?;
    (digest == sha256(log.as_bytes())).then(|| log.to_string())
}

fn write_entry(path: &Path, text: &str) -> Result<()> {
    let number = SEQUENCE.fetch_add(1, Ordering::Relaxed);
    let partial = path.with_extension(format!("entry.{}-{number}.partial", std::process::id()));
    let body = format!("sha256 {}\n{text}", sha256(text.as_bytes()));
    fs::write(&partial, body)
        .with_context(|| format!("cannot write cache entry {}", partial.display()))?;
    fs::rename(&partial, path)
        .with_context(|| format!("cannot rename {} into place", partial.display()))
}

fn references(text: &str) -> Vec<String> {
    let mut names = Vec::new();
    for line in text.lines() {
        let mut words = Words(line.trim_start());
        let Some(keyword) = words.next() else {
            continue;
        };
        let keyword = keyword.to_ascii_lowercase();

        // ngspice takes every keyword that starts with .inc as an include
        if keyword.starts_with(".inc") {
            if let Some(name) = words.next() {
                names.push(name.to_string());
            }
        } else if keyword == ".lib" {
            // a one-word .lib line opens a section rather than naming a file
            if let (Some(name), Some(_section)) = (words.next(), words.next()) {
                names.push(name.to_string());
            }
        }
    }
    names
}

struct Words<'a>(&'a str);

impl<'a> Iterator for Words<'a> {
    type Item = &'a str;

    fn next(&mut self) -> Option<&'a str> {
        let rest = self.0.trim_start();
        let quote = rest
            .chars()
            .next()
            .filter(|first| *first == '"' || *first == '\'');
        let (word, tail) = match quote {
            Some(quote) => {
                let inner = &rest[1..];
                match inner.find(quote) {
                    Some(end) => (&inner[..end], &inner[end + 1..]),
                    None => (inner, ""),
                }
            }
            None => {
                let end = rest.find(char::is_whitespace).unwrap_or(rest.len());
                (&rest[..end], &rest[end..])
            }
        };
        self.0 = tail;
        (!word.is_empty() || quote.is_some()).then_some(word)
    }
}

fn osdi_paths(spiceinit: &str, pdk_root: &Path) -> Vec<PathBuf> {
    let root = pdk_root.to_string_lossy();
    let mut paths = Vec::new();
    for line in spiceinit.lines() {
        let mut words = Words(line.trim_start());
        let Some(command) = words.next() else {
            continue;
        };
        if !command.eq_ignore_ascii_case("osdi") && !command.eq_ignore_ascii_case("pre_osdi") {
            continue;
        }
        for word in words {
            paths.push(PathBuf::from(
                word.replace("$PDK_ROOT", &root).replace("$PDK", KIT),
            ));
        }
    }
    paths
}

fn ngspice_version(program: &str) -> Result<String> {
    let output = Command::new(program)
        .arg("--version")
        .stdin(Stdio::null())
        .output()
        .with_context(|| format!("cannot run {program} --version"))?;
    if !output.status.success() {
        bail!("{program} --version ended with {}", output.status);
    }
    let text = String::from_utf8_lossy(&output.stdout);
    text.lines()
        .map(str::trim)
        .find(|line| {
            line.find("ngspice-").is_some_and(|at| {
                line[at + "ngspice-".len()..].starts_with(|next: char| next.is_ascii_digit())
            })
        })
        .map(str::to_string)
        .ok_or_else(|| anyhow!("{program} --version names no ngspice version"))
}

fn add_part(hasher: &mut Sha256, tag: &str, value: &[u8]) {
    hasher.update((tag.len() as u64).to_le_bytes());
    hasher.update(tag.as_bytes());
    hasher.update((value.len() as u64).to_le_bytes());
    hasher.update(value);
}

/// The sha256 of some bytes in lower-case hex.
pub fn sha256(bytes: &[u8]) -> String {
    hex(&Sha256::digest(bytes))
}

fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|byte| format!("{byte:02x}")).collect()
}

fn children_cpu_seconds() -> io::Result<f64> {
    let mut usage = std::mem::MaybeUninit::<libc::rusage>::zeroed();
    let status = unsafe { libc::getrusage(libc::RUSAGE_CHILDREN, usage.as_mut_ptr()) };
    if status != 0 {
        return Err(io::Error::last_os_error());
    }
    let usage = unsafe { usage.assume_init() };
    Ok(seconds(usage.ru_utime) + seconds(usage.ru_stime))
}

#[cfg(test)]
mod tests {
    use super::*;

    const DIVIDER: &str = include_str!("../tests/cases/pool/divider.sp");
    const HALVES: &str = include_str!("../tests/cases/pool/halves.sp");
    const BROKEN: &str = include_str!("../tests/cases/pool/broken.sp");
    const HOLD: &str = include_str!("../tests/cases/pool/hold.sp");
    const ENDLESS: &str = include_str!("../tests/cases/pool/endless.sp");
    const SYNTAX: &str = include_str!("../tests/cases/pool/syntax.sp");

    // tests that start ngspice take this lock so that, with two workers each, they stay
    // within two cores when the harness runs tests in parallel
    static SIMULATING: Mutex<()> = Mutex::new(());

    fn simulating() -> MutexGuard<'static, ()> {
        SIMULATING
            .lock()
            .unwrap_or_else(|poisoned| poisoned.into_inner())
    }

    fn job(label: &str, deck: &str, expect: &[&str]) -> Job {
        Job {
            label: label.to_string(),
            deck: deck.to_string(),
            may_fail: Vec::new(),
            expect: expect.iter().map(|name| name.to_string()).collect(),
        }
    }

    fn pool(build: &Path) -> Pool {
        Pool::new(PoolConfig::new(build, 2, Duration::from_secs(30))).unwrap()
    }

    fn fake_kit_pool(build: &Path, root: &Path) -> Pool {
        let mut config = PoolConfig::new(build, 1, Duration::from_secs(30));
        config.pdk_root = Some(root.to_path_buf());
        Pool::new(config).unwrap()
    }

    fn fake_kit(root: &Path, spiceinit: &str, osdi: &[u8]) {
        let ngspice = root.join(KIT).join("libs.tech/ngspice");
        fs::create_dir_all(ngspice.join("osdi")).unwrap();
        fs::create_dir_all(ngspice.join("models")).unwrap();
        fs::write(ngspice.join(".spiceinit"), spiceinit).unwrap();
        fs::write(ngspice.join("osdi/dummy.osdi"), osdi).unwrap();
    }

    fn entries(build: &Path) -> Vec<PathBuf> {
        fs::read_dir(build.join("cache"))
            .unwrap()
            .map(|entry| entry.unwrap().path())
            .collect()
    }

    fn run_folders(build: &Path) -> usize {
        fs::read_dir(build.join("runs")).unwrap().count()
    }

    #[test]
    fn equal_decks_share_one_process() {
        let _lock = simulating();
        let build = tempfile::tempdir().unwrap();
        let pool = pool(build.path());

        let results = pool.run(&[
            job("first", DIVIDER, &["mid"]),
            job("equal", HALVES, &["mid"]),
            job("second", DIVIDER, &["mid"]),
        ]);
        let logs: Vec<Log> = results.into_iter().map(Result::unwrap).collect();
        assert_eq!(logs[0].get("mid"), Some(0.75));
        assert_eq!(logs[1].get("mid"), Some(0.5));
        assert_eq!(logs[0], logs[2]);

        let stats = pool.stats();
        assert_eq!(
            (stats.ran, stats.merged, stats.cached, stats.failed),
            (2, 1, 0, 0)
        );
        assert!(stats.cpu_seconds > 0.0);
        assert_eq!(entries(build.path()).len(), 2);
        assert_eq!(run_folders(build.path()), 0);
    }

    #[test]
    fn concurrent_calls_share_one_process() {
        let _lock = simulating();
        let build = tempfile::tempdir().unwrap();
        let pool = pool(build.path());

        let (left, right) = thread::scope(|scope| {
            let left = scope.spawn(|| pool.run(&[job("left", HOLD, &["peak"])]));
            let right = scope.spawn(|| pool.run(&[job("right", HOLD, &["peak"])]));
            (left.join().unwrap(), right.join().unwrap())
        });
        let left = left.into_iter().next().unwrap().unwrap();
        let right = right.into_iter().next().unwrap().unwrap();
        assert_eq!(left, right);

        // the later call either waited for the running key or found its entry
        let stats = pool.stats();
        assert_eq!(stats.ran, 1);
        assert_eq!(stats.merged + stats.cached, 1);
    }

    #[test]
    fn nested_include_changes_key() {
        let tree = tempfile::tempdir().unwrap();
        let build = tempfile::tempdir().unwrap();
        fs::create_dir(tree.path().join("sub")).unwrap();
        fs::write(
            tree.path().join("a.lib"),
            ".LIB typ\n  .include \"sub/b.lib\"\n.ENDL typ\n",
        )
        .unwrap();
        fs::write(tree.path().join("sub/b.lib"), ".param rload=1k\n").unwrap();
        let deck = DIVIDER.replace(
            ".temp 27",
            &format!(
                ".temp 27\n.LIB '{}' typ",
                tree.path().join("a.lib").display()
            ),
        );

        let before = pool(build.path());
        let first = before.key(&deck).unwrap();
        assert_eq!(first.len(), 64);
        assert_eq!(before.key(&deck).unwrap(), first);

        fs::write(tree.path().join("sub/b.lib"), ".param rload=2k\n").unwrap();
        assert_ne!(pool(build.path()).key(&deck).unwrap(), first);

        // key files are read once per pool
        assert_eq!(before.key(&deck).unwrap(), first);
    }

    #[test]
    fn missing_include_names_the_file() {
        let tree = tempfile::tempdir().unwrap();
        let build = tempfile::tempdir().unwrap();
        fs::write(tree.path().join("a.lib"), ".include nowhere.lib\n").unwrap();
        let deck = format!(
            "* missing\n.include {}\n.end\n",
            tree.path().join("a.lib").display()
        );
        let pool = pool(build.path());

        let error = format!("{:#}", pool.key(&deck).unwrap_err());
        assert!(error.contains("nowhere.lib"), "{error}");

        let results = pool.run(&[job("orphan", &deck, &[])]);
        let error = format!("{:#}", results[0].as_ref().unwrap_err());
        assert!(
            error.contains("orphan") && error.contains("nowhere.lib"),
            "{error}"
        );
        assert_eq!(pool.stats().failed, 1);
    }

    #[test]
    fn osdi_binary_changes_key() {
        let root = tempfile::tempdir().unwrap();
        let build = tempfile::tempdir().unwrap();
        let spiceinit = "osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/dummy.osdi'\n";

        fake_kit(root.path(), spiceinit, b"first build");
        let first = fake_kit_pool(build.path(), root.path())
            .key(DIVIDER)
            .unwrap();
        fake_kit(root.path(), spiceinit, b"second build");
        let second = fake_kit_pool(build.path(), root.path())
            .key(DIVIDER)
            .unwrap();
        assert_ne!(first, second);

        fs::remove_file(
            root.path()
                .join(KIT)
                .join("libs.tech/ngspice/osdi/dummy.osdi"),
        )
        .unwrap();
        let mut config = PoolConfig::new(build.path(), 1, Duration::from_secs(30));
        config.pdk_root = Some(root.path().to_path_buf());
        let error = format!("{:#}", Pool::new(config).err().unwrap());
        assert!(error.contains("dummy.osdi"), "{error}");
    }

    #[test]
    fn pdk_root_changes_key() {
        let first_root = tempfile::tempdir().unwrap();
        let second_root = tempfile::tempdir().unwrap();
        let build = tempfile::tempdir().unwrap();
        fake_kit(first_root.path(), "* no models\n", b"");
        fake_kit(second_root.path(), "* no models\n", b"");

        let first = fake_kit_pool(build.path(), first_root.path())
            .key(DIVIDER)
            .unwrap();
        let second = fake_kit_pool(build.path(), second_root.path())
            .key(DIVIDER)
            .unwrap();
        assert_ne!(first, second);
    }

    #[test]
    fn temperature_changes_key() {
        let build = tempfile::tempdir().unwrap();
        let pool = pool(build.path());
        let hot = DIVIDER.replace(".temp 27", ".temp 125");
        assert_ne!(pool.key(DIVIDER).unwrap(), pool.key(&hot).unwrap());
    }

    #[test]
    fn failed_run_keeps_folder_and_writes_no_entry() {
        let _lock = simulating();
        let build = tempfile::tempdir().unwrap();
        let pool = pool(build.path());

        let results = pool.run(&[job("undefined cell", BROKEN, &["mid"])]);
        let error = format!("{:#}", results[0].as_ref().unwrap_err());
        assert!(
            error.contains("job undefined cell") && error.contains("run folder"),
            "{error}"
        );
        assert!(entries(build.path()).is_empty());
        assert_eq!(run_folders(build.path()), 1);
        assert_eq!(pool.stats().failed, 1);
    }

    /// The run folder that an error names.
    fn named_folder(error: &str) -> PathBuf {
        let (_, tail) = error.split_once("run folder ").unwrap_or_else(|| panic!("no run folder in {error}"));
        PathBuf::from(tail.split(|c: char| c == ')' || c.is_whitespace()).next().unwrap())
    }

    #[test]
    fn a_syntax_error_names_the_job_and_keeps_its_folder() {
        let _lock = simulating();
        let build = tempfile::tempdir().unwrap();
        let pool = pool(build.path());

        let results = pool.run(&[job("divider with a syntax error", SYNTAX, &["mid"])]);
        let error = format!("{:#}", results[0].as_ref().unwrap_err());
        assert!(error.starts_with("job divider with a syntax error: "), "{error}");
        let folder = named_folder(&error);
        assert!(folder.starts_with(build.path().join("runs")), "{error}");
        assert_eq!(fs::read_to_string(folder.join("deck.sp")).unwrap(), SYNTAX);
        assert!(fs::read_to_string(folder.join("deck.err")).unwrap().contains("syntax error"));
        assert!(entries(build.path()).is_empty());
        let stats = pool.stats();
        assert_eq!((stats.ran, stats.failed, stats.running), (1, 1, 0));
    }

    #[test]
    fn a_stopped_pool_refuses_later_jobs() {
        let _lock = simulating();
        let build = tempfile::tempdir().unwrap();
        let mut config = PoolConfig::new(build.path(), 2, Duration::from_secs(30));
        config.stop_after_failure = true;
        let pool = Pool::new(config).unwrap();

        let first = format!("{:#}", pool.run(&[job("syntax", SYNTAX, &["mid"])])[0].as_ref().unwrap_err());
        let later = format!("{:#}", pool.run(&[job("divider", DIVIDER, &["mid"])])[0].as_ref().unwrap_err());
        assert!(later.starts_with("job divider: not run, because an earlier job failed: job syntax: "), "{later}");
        assert_eq!(named_folder(&later), named_folder(&first));
        assert!(entries(build.path()).is_empty());
        let stats = pool.stats();
        assert_eq!((stats.ran, stats.cached, stats.failed), (1, 0, 1));

        // without the setting the pool goes on
        let other = tempfile::tempdir().unwrap();
        let going_on = self::pool(other.path());
        assert!(going_on.run(&[job("syntax", SYNTAX, &["mid"])])[0].is_err());
        assert!(going_on.run(&[job("divider", DIVIDER, &["mid"])])[0].is_ok());
    }

    #[test]
    fn running_counts_the_processes_under_way() {
        let _lock = simulating();
        let build = tempfile::tempdir().unwrap();
        let pool = pool(build.path());
        let second = HOLD.replacen("* rc filter", "* second rc filter", 1);
        assert_eq!(pool.stats().running, 0);

        let most = thread::scope(|scope| {
            let batch = scope.spawn(|| pool.run(&[job("first", HOLD, &["peak"]), job("second", &second, &["peak"])]));
            // each run takes about a second, so polls 1 ms apart see both under way
            let mut most = 0;
            for _ in 0..1000 {
                most = most.max(pool.stats().running);
                if most == 2 || batch.is_finished() {
                    break;
                }
                thread::sleep(Duration::from_millis(1));
            }
            assert!(batch.join().unwrap().iter().all(Result::is_ok));
            most
        });
        assert_eq!(most, 2);
        let stats = pool.stats();
        assert_eq!((stats.ran, stats.running), (2, 0));
        assert_eq!(stats.progress(), "jobs 2 done (2 ran, 0 cached), 0 running, 0 failed");
    }

    #[test]
    fn workers_are_bounded_by_the_cores() {
        assert_eq!(workers_on(None, 6).unwrap(), 6);
        assert_eq!(workers_on(Some(24), 6).unwrap(), 24);
        let error = workers_on(Some(25), 6).unwrap_err().to_string();
        assert!(error.starts_with("-j 25 is past the bound of 24 workers (4 for each of the 6 cores"), "{error}");
        assert!(workers_on(Some(0), 6).is_err());
        assert!(workers_on(Some(usize::MAX), 1).is_err());
    }

    #[test]
    fn a_progress_line_counts_done_ran_cached_running_and_failed() {
        let stats = Stats { ran: 107, cached: 20, merged: 4, failed: 0, running: 3, cpu_seconds: 1.0 };
        assert_eq!(stats.progress(), "jobs 127 done (107 ran, 20 cached), 3 running, 0 failed");
        let before = Stats { ran: 100, cached: 5, merged: 4, failed: 0, running: 2, cpu_seconds: 0.25 };
        assert_eq!(stats.since(&before), Stats { ran: 7, cached: 15, merged: 0, failed: 0, running: 3, cpu_seconds: 0.75 });
    }

    #[test]
    fn warm_run_starts_no_process() {
        let _lock = simulating();
        let build = tempfile::tempdir().unwrap();
        let pool = pool(build.path());

        let cold = pool
            .run(&[job("cold", DIVIDER, &["mid", "current"])])
            .remove(0)
            .unwrap();
        let warm = pool
            .run(&[job("warm", DIVIDER, &["mid", "current"])])
            .remove(0)
            .unwrap();
        assert_eq!(cold, warm);
        let stats = pool.stats();
        assert_eq!((stats.ran, stats.cached), (1, 1));

        let again = Pool::new(PoolConfig::new(build.path(), 2, Duration::from_secs(30))).unwrap();
        assert_eq!(
            again
                .run(&[job("later", DIVIDER, &["mid"])])
                .remove(0)
                .unwrap(),
            cold
        );
        assert_eq!((again.stats().ran, again.stats().cached), (0, 1));
    }

    #[test]
    fn damaged_entry_is_rerun() {
        let _lock = simulating();
        let build = tempfile::tempdir().unwrap();
        let pool = pool(build.path());
        let cold = pool
            .run(&[job("cold", DIVIDER, &["mid"])])
            .remove(0)
            .unwrap();

        let entry = entries(build.path()).remove(0);
        let text = fs::read_to_string(&entry).unwrap();
        let damaged = text.replace("mid = 7.5", "mid = 8.5");
        assert_ne!(damaged, text);
        fs::write(&entry, damaged).unwrap();

        let rerun = pool
            .run(&[job("rerun", DIVIDER, &["mid"])])
            .remove(0)
            .unwrap();
        assert_eq!(rerun, cold);
        assert_eq!((pool.stats().ran, pool.stats().cached), (2, 0));
        assert_eq!(fs::read_to_string(&entry).unwrap(), text);
    }

    #[test]
    fn missing_expected_value_fails_without_entry() {
        let _lock = simulating();
        let build = tempfile::tempdir().unwrap();
        let pool = pool(build.path());

        let results = pool.run(&[job("short log", DIVIDER, &["mid", "absent"])]);
        let error = format!("{:#}", results[0].as_ref().unwrap_err());
        assert!(
            error.contains("short log") && error.contains("absent"),
            "{error}"
        );
        assert!(entries(build.path()).is_empty());
        assert_eq!(run_folders(build.path()), 1);
    }

    #[test]
    fn guard_kills_long_run() {
        let _lock = simulating();
        let build = tempfile::tempdir().unwrap();
        let pool = Pool::new(PoolConfig::new(build.path(), 1, Duration::from_secs(1))).unwrap();

        let start = Instant::now();
        let results = pool.run(&[job("endless", ENDLESS, &["peak"])]);
        let error = format!("{:#}", results[0].as_ref().unwrap_err());
        assert!(
            error.contains("endless") && error.contains("killed after 1 s"),
            "{error}"
        );
        assert!(start.elapsed() < Duration::from_secs(10));
        assert!(entries(build.path()).is_empty());
    }
}
