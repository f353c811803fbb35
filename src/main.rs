//! The latisk command

use std::path::PathBuf;
use std::process::ExitCode;

const USAGE: &str = "usage: latisk build DESCRIPTION [--leaves DIR] [--out DIR] [--cell NAME]";

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(&args) {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("latisk: {message}");
            ExitCode::FAILURE
        }
    }
}

fn run(args: &[String]) -> Result<(), String> {
    let (command, rest) = args.split_first().ok_or(USAGE)?;
    if command != "build" {
        return Err(format!("unknown command {command}; {USAGE}"));
    }

    // Read the options
    let mut description = None;
    let mut leaves = PathBuf::from("build/leaf");
    let mut out = PathBuf::from("build");
    let mut only = None;
    let mut words = rest.iter();
    while let Some(word) = words.next() {
        let mut value = || words.next().cloned().ok_or_else(|| format!("{word} needs a value; {USAGE}"));
        match word.as_str() {
            "--leaves" => leaves = PathBuf::from(value()?),
            "--out" => out = PathBuf::from(value()?),
            "--cell" => only = Some(value()?),
            flag if flag.starts_with("--") => return Err(format!("unknown option {flag}; {USAGE}")),
            path if description.is_none() => description = Some(PathBuf::from(path)),
            extra => return Err(format!("unexpected argument {extra}; {USAGE}")),
        }
    }
    let description = description.ok_or(USAGE)?;

    // Build and report each cell
    let reports = latisk::compile::run(&description, &leaves, &out, only.as_deref())?;
    for report in reports {
        println!(
            "latisk: {} {:.2} x {:.2} um, {:.0} um2",
            report.cell,
            report.width_um,
            report.height_um,
            report.width_um * report.height_um
        );
    }
    Ok(())
}
