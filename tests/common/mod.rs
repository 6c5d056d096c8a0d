// ============================================================================
// common/mod.rs : helpers shared by the script tests
// ============================================================================

use std::env;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

#[allow(dead_code)]
pub fn python() -> String {
    env::var("PYTHON_EXE").ok().filter(|name| !name.is_empty()).unwrap_or_else(|| "python3".to_string())
}

pub fn project() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// Runs one of the project's KLayout scripts with its arguments.
#[allow(dead_code)]
pub fn run_script(script: &str, arguments: &[&Path]) -> Output {
    Command::new(python())
        .arg(project().join("klayout").join(script))
        .args(arguments)
        .output()
        .unwrap_or_else(|error| panic!("cannot run {} {script}: {error}", python()))
}

/// A temporary folder of one test, named after its suite and test.
pub struct Scratch {
    pub folder: PathBuf,
}

impl Scratch {
    pub fn new(suite: &str, test: &str) -> Scratch {
        let folder = env::temp_dir().join(format!("detox-{suite}-{}-{test}", std::process::id()));
        let _ = fs::remove_dir_all(&folder);
        fs::create_dir_all(&folder).unwrap_or_else(|error| panic!("cannot create {}: {error}", folder.display()));
        Scratch { folder }
    }

    pub fn path(&self, name: &str) -> PathBuf {
        self.folder.join(name)
    }

    #[allow(dead_code)]
    pub fn write(&self, name: &str, text: &str) -> PathBuf {
        let path = self.path(name);
        fs::write(&path, text).unwrap_or_else(|error| panic!("cannot write {}: {error}", path.display()));
        path
    }
}

impl Drop for Scratch {
    // Keep the folder after a failed test so that its files can be opened
    fn drop(&mut self) {
        if !std::thread::panicking() {
            let _ = fs::remove_dir_all(&self.folder);
        }
    }
}
