// ============================================================================
// tool.rs : entry point and report of the bench runners
// ============================================================================

use std::path::Path;
use std::process::ExitCode;

/// Runs a runner on its command-line arguments and exits non-zero with its
/// error, named after the program.
pub fn main(program: &str, run: fn(&[String]) -> Result<(), String>) -> ExitCode {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    match run(&arguments) {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("{program}: {error}");
            ExitCode::FAILURE
        }
    }
}

/// Writes a runner's report, making its folder first, and says where.
pub fn report(path: &Path, text: &str) -> Result<(), String> {
    crate::library::write(path, text)?;
    println!("wrote {}", path.display());
    Ok(())
}
