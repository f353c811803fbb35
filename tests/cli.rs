//! The latisk command on bad input

use std::process::Command;

/// Run latisk on a case and return its exit success and stderr
fn latisk(args: &[&str]) -> (bool, String) {
    let out_dir = concat!(env!("CARGO_TARGET_TMPDIR"), "/cli");
    let output = Command::new(env!("CARGO_BIN_EXE_latisk"))
        .args(args)
        .args(["--leaves", "tests/cases/leaf", "--out", out_dir])
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .output()
        .expect("latisk runs");
    (output.status.success(), String::from_utf8_lossy(&output.stderr).into_owned())
}

fn assert_one_line_failure(args: &[&str], expected: &str) {
    let (success, stderr) = latisk(args);
    println!("cli: {args:?} -> {}", stderr.trim_end());
    assert!(!success, "latisk {args:?} should fail");
    assert_eq!(stderr.lines().count(), 1, "one line: {stderr}");
    assert!(stderr.contains(expected), "{stderr}");
}

#[test]
fn garbled_description_fails() {
    assert_one_line_failure(&["build", "tests/cases/bad/garbled.toml"], "garbled description");
}

#[test]
fn unknown_leaf_fails() {
    assert_one_line_failure(&["build", "tests/cases/bad/unknown_leaf.toml"], "leaf npn13G2_nx7 does not exist");
}

#[test]
fn wrong_kit_fails() {
    assert_one_line_failure(&["build", "tests/cases/bad/nokit.toml"], "unknown kit nokit");
}

#[test]
fn missing_description_fails() {
    assert_one_line_failure(&["build", "tests/cases/bad/absent.toml"], "cannot read");
}

#[test]
fn unknown_command_fails() {
    assert_one_line_failure(&["draw"], "unknown command draw");
}
