//! The CLI on the garbled inputs of tests/cases/cli.

use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..").canonicalize().unwrap()
}

fn snapshot(folder: &Path) -> BTreeMap<PathBuf, Vec<u8>> {
    let mut files = BTreeMap::new();
    let mut stack = vec![folder.to_path_buf()];
    while let Some(dir) = stack.pop() {
        for entry in fs::read_dir(&dir).unwrap() {
            let path = entry.unwrap().path();
            if path.is_dir() {
                stack.push(path);
            } else {
                files.insert(path.strip_prefix(folder).unwrap().to_path_buf(), fs::read(&path).unwrap());
            }
        }
    }
    files
}

/// An output folder that already holds files, as after an earlier build.
fn used_folder(case: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("hiltile-cli-{}-{case}", std::process::id()));
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(folder.join("gds")).unwrap();
    fs::write(folder.join("gds/earlier.gds"), b"earlier build").unwrap();
    fs::write(folder.join("notes.txt"), b"kept").unwrap();
    folder
}

fn run(design: &str, out: &Path) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_hiltile"))
        .current_dir(root())
        .args(["build", design, "--out"])
        .arg(out)
        .output()
        .unwrap();
    (output.status.success(), String::from_utf8_lossy(&output.stderr).to_string())
}

fn refused(case: &str, expected: &str) {
    let design = format!("tests/cases/cli/{case}");
    let out = used_folder(case);
    let before = snapshot(&out);
    let (ok, stderr) = run(&design, &out);
    assert!(!ok, "{case}: the build passed");
    let wanted = format!("{design}/prims.toml{expected}");
    assert!(stderr.contains(&wanted), "{case}: wanted '{wanted}' in:\n{stderr}");
    assert_eq!(snapshot(&out), before, "{case}: the output folder changed");
    fs::remove_dir_all(&out).unwrap();
}

/// Builds a design that must pass into a fresh folder.
fn built(design: &str, tag: &str) -> PathBuf {
    let out = std::env::temp_dir().join(format!("hiltile-cli-{}-{tag}", std::process::id()));
    let _ = fs::remove_dir_all(&out);
    let (ok, stderr) = run(design, &out);
    assert!(ok, "{design}: {stderr}");
    out
}

#[test]
fn missing_file() {
    refused("missing_file", ": cannot read the file");
}

#[test]
fn unknown_key() {
    refused("unknown_key", ":22: key 'pair[1].wdth': unknown key");
}

#[test]
fn missing_key() {
    refused("missing_key", ":18: key 'pair[1].fingers': missing");
}

#[test]
fn wrong_type() {
    refused("wrong_type", ":10: key 'pair[0].l': expected a length in um, found a string");
}

#[test]
fn off_grid_length() {
    refused("off_grid", ":9: key 'pair[0].w': 2.0001 um is not a positive length on the 5 nm grid");
}

#[test]
fn pattern_not_common_centroid() {
    refused("not_centroid", ":12: key 'pair[0].pattern': the pattern is not common-centroid");
}

#[test]
fn unknown_device() {
    refused("unknown_device", ":20: key 'pair[1].device': unknown device 'pmos'");
}

#[test]
fn wrong_kit_name() {
    refused("wrong_kit", ":2: key 'kit': unknown kit 'nokit'");
}

#[test]
fn garbled_toml() {
    refused("garbled", ":13: key 'ring': not valid TOML");
}

#[test]
fn finger_width_below_the_bins() {
    refused("size_w_below", ":8: key 'pair[0].w': finger width 0.415 um is outside the 0.42 to 1010 um");
}

#[test]
fn finger_width_past_the_bins() {
    refused("size_w_past", ":8: key 'pair[0].w': finger width 1010.005 um is outside the 0.42 to 1010 um");
}

#[test]
fn finger_width_of_1e9_um() {
    refused("size_w_huge", ":8: key 'pair[0].w': finger width 1000000000 um is outside");
}

#[test]
fn gate_length_below_the_bins() {
    refused("size_l_below", ":9: key 'pair[0].l': gate length 0.145 um is outside the 0.15 to 20.2 um");
}

#[test]
fn gate_length_past_the_bins() {
    refused("size_l_past", ":9: key 'pair[0].l': gate length 20.205 um is outside the 0.15 to 20.2 um");
}

#[test]
fn total_width_past_the_bins() {
    refused("size_total_past", ":8: key 'pair[0].w': xa, xb and xdummy would be 2 x 505.005 = 1010.01 um wide");
    refused("size_dummy_total_past", ":8: key 'pair[0].w': xdummy would be 4 x 252.505 = 1010.02 um wide");
}

#[test]
fn sizes_at_the_bounds_build() {
    let out = built("tests/cases/cli/size_at_bounds", "bounds");
    let spice = |cell: &str| fs::read_to_string(out.join(format!("spice/{cell}.spice"))).unwrap();
    assert!(spice("b_min").contains("w=0.84 l=0.15 nf=2"));
    assert!(spice("b_long").contains("w=0.84 l=20.2 nf=2"));
    assert!(spice("b_wide").contains("xdummy vss vss vss vss sky130_fd_pr__nfet_01v8 w=1010 l=0.15 nf=2"));
    assert!(spice("b_dummies").contains("xdummy vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1010 l=0.15 nf=4"));
    fs::remove_dir_all(&out).unwrap();
}

#[test]
fn good_design_writes_every_view() {
    let out = built("design/iamp", "good");
    let files: Vec<PathBuf> = snapshot(&out).into_keys().collect();
    for cell in ["iamp_cmfbpair", "iamp_cmfbload"] {
        for (folder, ext) in [("gds", "gds"), ("lef", "lef"), ("spice", "spice")] {
            let path = PathBuf::from(format!("{folder}/{cell}.{ext}"));
            assert!(files.contains(&path), "{} not written", path.display());
        }
    }
    fs::remove_dir_all(&out).unwrap();
}

#[test]
fn bad_arguments() {
    let out = std::env::temp_dir().join("hiltile-cli-unused");
    for args in [vec!["build"], vec!["draw", "design/iamp"], vec!["build", "design/iamp", "--out"]] {
        let output = Command::new(env!("CARGO_BIN_EXE_hiltile")).current_dir(root()).args(&args).output().unwrap();
        assert!(!output.status.success(), "{args:?} passed");
    }
    assert!(!out.exists());
}
