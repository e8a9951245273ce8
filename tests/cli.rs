// ----------------------------------------------------------------------------
// cli.rs : bad inputs at the command line
// ----------------------------------------------------------------------------

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn project() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn cuvbic(args: &[&str], root: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_cuvbic")).args(args).current_dir(root).output().expect("cuvbic runs")
}

// Copy of the inputs a run reads, so a test can garble one of them
fn scratch_root(name: &str) -> PathBuf {
    let root = std::env::temp_dir().join(format!("cuvbic_cli_{name}_{}", std::process::id()));
    if root.exists() {
        fs::remove_dir_all(&root).unwrap();
    }
    for folder in ["decks", "cells", "tests/cases"] {
        fs::create_dir_all(root.join(folder)).unwrap();
        for entry in fs::read_dir(project().join(folder)).unwrap() {
            let path = entry.unwrap().path();
            if path.is_file() {
                fs::copy(&path, root.join(folder).join(path.file_name().unwrap())).unwrap();
            }
        }
    }
    root
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

#[test]
fn wrong_kit_name_is_refused() {
    let output = cuvbic(&["audit", "--kit", "nokit", "--out", "out"], &scratch_root("nokit"));
    assert!(!output.status.success());
    assert!(stderr(&output).contains("nokit"), "{}", stderr(&output));
}

#[test]
fn missing_kit_is_refused() {
    let root = scratch_root("missing_kit");
    let output = cuvbic(&["audit", "--pdk-root", "/nonexistent/pdk", "--out", "out"], &root);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("incomplete"), "{}", stderr(&output));
    assert!(!root.join("out").join("npn13G2_refit.lib").exists());
}

#[test]
fn garbled_deck_leaves_no_card() {
    let root = scratch_root("garbled_deck");
    let deck = root.join("decks").join("cutoff_ac.sp");
    let text = fs::read_to_string(&deck).unwrap().replace("x1 c1 b1 0 s1 {{device}}", "x1 c1 b1 {{device}}");
    fs::write(&deck, text).unwrap();
    let output = cuvbic(&["audit", "--out", "out"], &root);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("cutoff_"), "{}", stderr(&output));
    assert!(!root.join("out").join("npn13G2_refit.lib").exists());
    assert!(!root.join("out").join("report.md").exists());
}

#[test]
fn untitled_deck_template_is_refused() {
    let root = scratch_root("untitled");
    let deck = root.join("decks").join("cutoff_ac.sp");
    let text = fs::read_to_string(&deck).unwrap();
    fs::write(&deck, text.lines().skip(1).collect::<Vec<_>>().join("\n")).unwrap();
    let output = cuvbic(&["audit", "--out", "out"], &root);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("title line"), "{}", stderr(&output));
}

#[test]
fn garbled_or_missing_card_fails_playback() {
    let root = scratch_root("garbled_card");
    let output = cuvbic(&["playback", "--card", "none.lib", "--out", "out"], &root);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("none.lib"), "{}", stderr(&output));

    fs::write(root.join("bad.lib"), "* bad card\n.subckt npn13G2_refit c b e bn\nQ1 c b e s1 t nomodel\n.ends\n").unwrap();
    let output = cuvbic(&["playback", "--card", "bad.lib", "--out", "out"], &root);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stdout).trim().is_empty(), "figures printed for a bad card");
}

#[test]
fn garbled_case_file_fails_playback() {
    let root = scratch_root("garbled_case");
    fs::write(root.join("tests/cases/cutoff_playback.csv"), "vbe_v,vbc_v\n0.1\n").unwrap();
    fs::write(root.join("card.lib"), "* empty\n").unwrap();
    let output = cuvbic(&["playback", "--card", "card.lib", "--out", "out"], &root);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("cutoff_playback.csv"), "{}", stderr(&output));
}
