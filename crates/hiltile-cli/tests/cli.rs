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

/// Exit status, standard output and standard error of one build.
fn run(design: &str, out: &Path) -> (bool, String, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_hiltile"))
        .current_dir(root())
        .args(["build", design, "--out"])
        .arg(out)
        .output()
        .unwrap();
    let text = |bytes: &[u8]| String::from_utf8_lossy(bytes).to_string();
    (output.status.success(), text(&output.stdout), text(&output.stderr))
}

fn refused(case: &str, expected: &str) {
    refused_in(case, "prims.toml", expected);
}

/// A case refused with an error in `file` of its folder, and nothing written.
fn refused_in(case: &str, file: &str, expected: &str) {
    let design = format!("tests/cases/cli/{case}");
    let out = used_folder(case);
    let before = snapshot(&out);
    let (ok, _, stderr) = run(&design, &out);
    assert!(!ok, "{case}: the build passed");
    let wanted = format!("{design}/{file}{expected}");
    assert!(stderr.contains(&wanted), "{case}: wanted '{wanted}' in:\n{stderr}");
    assert_eq!(snapshot(&out), before, "{case}: the output folder changed");
    fs::remove_dir_all(&out).unwrap();
}

/// Builds a design that must pass into a fresh folder, and returns the folder and what the
/// build printed.
fn built_saying(design: &str, tag: &str) -> (PathBuf, String) {
    let out = std::env::temp_dir().join(format!("hiltile-cli-{}-{tag}", std::process::id()));
    let _ = fs::remove_dir_all(&out);
    let (ok, stdout, stderr) = run(design, &out);
    assert!(ok, "{design}: {stderr}");
    (out, stdout)
}

fn built(design: &str, tag: &str) -> PathBuf {
    built_saying(design, tag).0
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
    refused("size_w_below", ":8: key 'pair[0].w': finger width 0.415 um is outside the 0.42 to 1009.995 um");
}

#[test]
fn finger_width_past_the_bins() {
    refused("size_w_past", ":8: key 'pair[0].w': finger width 1010 um is outside the 0.42 to 1009.995 um");
}

#[test]
fn finger_width_of_1e9_um() {
    refused("size_w_huge", ":8: key 'pair[0].w': finger width 1000000000 um is outside");
}

#[test]
fn gate_length_below_the_bins() {
    refused("size_l_below", ":9: key 'pair[0].l': gate length 0.145 um is outside the 0.15 to 20.195 um");
}

#[test]
fn gate_length_past_the_bins() {
    refused("size_l_past", ":9: key 'pair[0].l': gate length 20.2 um is outside the 0.15 to 20.195 um");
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
    assert!(spice("b_long").contains("w=0.84 l=20.195 nf=2"));
    assert!(spice("b_wide").contains("xdummy vss vss vss vss sky130_fd_pr__nfet_01v8 w=1009.99 l=0.15 nf=2"));
    assert!(spice("b_dummies").contains("xdummy vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1009.98 l=0.15 nf=4"));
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
fn every_kind_builds_its_netlist() {
    let (out, stdout) = built_saying("tests/cases/cli/kinds_good", "kinds");
    let files: Vec<PathBuf> = snapshot(&out).into_keys().collect();
    let netlist_only = ["k_mirror"];
    let drawn = ["k_pair", "k_quad", "k_tgate", "k_nswitch", "k_inv", "k_res", "k_mim"];
    let mut expected: Vec<PathBuf> = Vec::new();
    for cell in drawn {
        expected.push(PathBuf::from(format!("gds/{cell}.gds")));
        expected.push(PathBuf::from(format!("lef/{cell}.lef")));
    }
    expected.extend(drawn.iter().chain(&netlist_only).map(|cell| PathBuf::from(format!("spice/{cell}.spice"))));
    expected.sort();
    assert_eq!(files, expected);
    for cell in netlist_only {
        let line = format!("wrote {} (netlist only, no layout generator yet)\n", out.join(format!("spice/{cell}.spice")).display());
        assert!(stdout.contains(&line), "no '{line}' in:\n{stdout}");
    }

    let spice = |cell: &str| fs::read_to_string(out.join(format!("spice/{cell}.spice"))).unwrap();
    let wanted = [
        ("k_quad", ".subckt k_quad da db inp inn sa sb vdd vss\n"),
        ("k_quad", "xa da inp sa sa sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4\n"),
        ("k_quad", "xdummy_b_1 sb sb sb sb sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2\n"),
        ("k_mirror", ".subckt k_mirror bias tail vdd\n"),
        ("k_mirror", "xtail tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4\n"),
        ("k_mirror", "xdummy vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2\n"),
        ("k_tgate", ".subckt k_tgate a b on onb vdd vss\n"),
        ("k_tgate", "xp a onb b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1\n"),
        ("k_nswitch", ".subckt k_nswitch a b on vss\n"),
        ("k_nswitch", "xn a on b a sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1\n"),
        ("k_inv", "xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1\n"),
        ("k_res", ".subckt k_res outp mid outn vss\n"),
        ("k_res", "xtop_1_1 top_1_1 mid vss sky130_fd_pr__res_high_po_0p35 l=10\n"),
        ("k_res", "xdummy_1 vss vss vss sky130_fd_pr__res_high_po_0p35 l=10\n"),
        ("k_mim", ".subckt k_mim x outp vss\n"),
        ("k_mim", "xcc_1 x outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n"),
        ("k_mim", "xdummy_0 vss vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n"),
    ];
    for (cell, line) in wanted {
        assert!(spice(cell).contains(line), "{cell}: no '{}'", line.trim_end());
    }
    for cell in netlist_only {
        assert!(!spice(cell).contains(" m="), "{cell} has a multiplier");
    }
    fs::remove_dir_all(&out).unwrap();
}

#[test]
fn quad_of_pfets() {
    refused("kinds_quad_pfet", ":6: key 'quad[0].device': the quad's devices sit in isolated p-well pockets");
}

#[test]
fn quad_total_width_past_the_bins() {
    refused("kinds_quad_total_past", ":7: key 'quad[0].w': xa and xb would be 4 x 252.505 = 1010.02 um wide");
}

#[test]
fn mirror_of_one_group() {
    refused("kinds_mirror_one_group", ":11: key 'mirror[0].groups': a mirror needs at least two groups, found 1");
}

#[test]
fn mirror_group_without_units() {
    refused("kinds_mirror_missing_units", ":19: key 'mirror[0].groups[1].units': missing");
}

#[test]
fn mirror_with_a_pattern_builds_its_layout() {
    let out = built("tests/cases/cli/mirror_pattern_good", "mirror");
    assert!(out.join("gds/k_mirror.gds").is_file());
    assert!(out.join("lef/k_mirror.lef").is_file());
    let spice = fs::read_to_string(out.join("spice/k_mirror.spice")).unwrap();
    assert!(spice.contains("xcopy copy bias vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=6"), "{spice}");
    fs::remove_dir_all(&out).unwrap();
}

#[test]
fn mirror_patterns_that_cannot_be_drawn() {
    refused("mirror_pattern_not_centroid", ":11: key 'mirror[0].pattern': the pattern is not common-centroid: A is centred at column 7.5, row 0 and B at column 7.333333333333333, row 0");
    refused("mirror_pattern_count", ":11: key 'mirror[0].pattern': group B has 5 units where units = 6");
    refused("mirror_pattern_no_end_dummy", ":11: key 'mirror[0].pattern': row 0 does not begin and end with a dummy D");
    refused("mirror_pattern_dummies", ":11: key 'mirror[0].pattern': the pattern holds 2 dummies where dummies = 4");
}

#[test]
fn switch_of_unknown_kind() {
    refused("kinds_switch_bad_kind", ":6: key 'switch[0].kind': unknown switch kind 'pmos'");
}

#[test]
fn nfet_switch_with_a_pfet_width() {
    refused("kinds_switch_nfet_wp", ":9: key 'switch[0].wp': an nfet switch has no pfet");
}

#[test]
fn inverter_width_below_the_bins() {
    refused("kinds_inverter_w_below", ":6: key 'inverter[0].wn': nfet width 0.415 um is outside the 0.42 to 1009.995 um");
}

#[test]
fn resistor_unit_below_the_kit_minimum() {
    refused("kinds_resistor_short_unit", ":6: key 'resistor_array[0].unit_l': unit length 0.495 um is below the 0.5 um");
}

#[test]
fn resistor_branch_of_no_units() {
    refused("kinds_resistor_zero_series", ":11: key 'resistor_array[0].branches[1].series': expected a positive whole number, found 0");
}

#[test]
fn mim_group_of_no_units() {
    refused("kinds_mim_zero_units", ":11: key 'mim[0].groups[0].units': expected a positive whole number, found 0");
}

#[test]
fn mim_unit_off_grid() {
    refused("kinds_mim_off_grid", ":7: key 'mim[0].unit_l': 5.002 um is not a positive length on the 5 nm grid");
}

#[test]
fn one_name_for_two_kinds() {
    refused("kinds_duplicate_name", ":11: key 'switch[0].name': cell 'k_cell' is defined twice, first on line 5");
}

#[test]
fn design_without_cells() {
    refused("kinds_no_cells", ":1: key '-': no cells; a design lists its cells as [[pair]], [[quad]]");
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

#[test]
fn block_places_routes_and_mirrors() {
    let (out, stdout) = built_saying("tests/cases/cli/block_good", "block");
    assert!(out.join("gds/blk.gds").is_file());
    let lef = fs::read_to_string(out.join("lef/blk.lef")).unwrap();
    for port in ["in", "ina", "inb", "outa", "outb", "vdd", "vss"] {
        assert!(lef.contains(&format!("PIN {port} ")), "no pin {port} in the block's LEF");
    }

    // the cells are subcells, the b switch a flipped one
    let library = gds21::GdsLibrary::load(out.join("gds/blk.gds")).unwrap();
    let top = library.structs.iter().find(|s| s.name == "blk").unwrap();
    let refs: Vec<(String, bool)> = top
        .elems
        .iter()
        .filter_map(|e| match e {
            gds21::GdsElement::GdsStructRef(r) => Some((r.name.clone(), r.strans.as_ref().is_some_and(|t| t.reflected))),
            _ => None,
        })
        .collect();
    assert_eq!(refs.len(), 4);
    assert!(refs.contains(&("sw".to_string(), true)));

    // a mirrored pair has equal wire length and vias
    let figures = |net: &str| -> String {
        let line = stdout.lines().find(|l| l.trim_start().starts_with(&format!("net {net}:"))).unwrap();
        line.split_once(':').unwrap().1.to_string()
    };
    assert_eq!(figures("outa"), figures("outb"));
    assert_eq!(figures("ina"), figures("inb"));
    fs::remove_dir_all(&out).unwrap();
}

#[test]
fn block_faults_name_file_line_and_key() {
    refused_in("block_unknown_instance", "floorplan.toml", ":9: key 'row[0].cells[1].instance': no instance 'xinv3' in blk");
    refused_in("block_unplaced", "blk.spice", ":4: key 'xinv2': instance is not placed in the floorplan");
    refused_in("block_pin_count", "blk.spice", ":5: key 'xswa': 5 nodes for the 4 pins of sw (a b on vss)");
    refused_in("block_one_pin_net", "blk.spice", ":4: key 'sel2': net has one pin");
    refused_in("block_not_mirrored", "floorplan.toml", ":3: key 'mirrored': nets 'ina' and 'outb' cannot be routed as mirror images");
    refused_in("block_port_missing", "blk.spice", ":2: key 'outb': port of blk with no [[port]] entry");
}

#[test]
fn supplies_on_straps() {
    let (out, stdout) = built_saying("tests/cases/cli/block_strapped", "strapped");
    let lef = fs::read_to_string(out.join("lef/blk.lef")).unwrap();
    for port in ["vdd", "vss"] {
        let pin = lef.split(&format!("PIN {port} ")).nth(1).unwrap().split("END").next().unwrap().to_string();
        assert!(pin.contains("LAYER met5"), "{port}: {pin}");
    }
    for net in ["vdd", "vss"] {
        let line = stdout.lines().find(|l| l.trim_start().starts_with(&format!("net {net}:"))).unwrap();
        assert!(line.contains(" to its strap"), "{line}");
    }

    // every tap is a via4 under its strap
    let library = gds21::GdsLibrary::load(out.join("gds/blk.gds")).unwrap();
    let top = library.structs.iter().find(|s| s.name == "blk").unwrap();
    let boxes = |layer: i16, datatype: i16| -> Vec<(i32, i32, i32, i32)> {
        top.elems
            .iter()
            .filter_map(|e| match e {
                gds21::GdsElement::GdsBoundary(b) if b.layer == layer && b.datatype == datatype => {
                    let xs: Vec<i32> = b.xy.iter().map(|p| p.x).collect();
                    let ys: Vec<i32> = b.xy.iter().map(|p| p.y).collect();
                    Some((*xs.iter().min().unwrap(), *ys.iter().min().unwrap(), *xs.iter().max().unwrap(), *ys.iter().max().unwrap()))
                }
                _ => None,
            })
            .collect()
    };
    let straps = boxes(72, 20);
    let taps = boxes(71, 44);
    assert_eq!(straps.len(), 2);
    assert_eq!(taps.len(), 3);
    // vdd's comes in from the top edge and vss's from the bottom
    let top = straps.iter().map(|s| s.3).max().unwrap();
    let lef_height: f64 = lef.split("SIZE").nth(1).unwrap().split_whitespace().nth(2).unwrap().parse().unwrap();
    assert_eq!(top, (lef_height * 1000.0).round() as i32);
    assert!(straps.iter().any(|s| s.1 == 0));
    for tap in &taps {
        assert!(straps.iter().any(|s| s.0 + 310 <= tap.0 && tap.2 + 310 <= s.2 && s.1 + 310 <= tap.1 && tap.3 + 310 <= s.3), "{tap:?}");
    }
    fs::remove_dir_all(&out).unwrap();
}

#[test]
fn strap_faults_name_file_line_and_key() {
    refused_in("block_strap_port", "floorplan.toml", ":58: key 'net': 'vdd' has a strap, which is its port");
    refused_in("block_strap_not_port", "floorplan.toml", ":44: key 'strap[0].net': 'mid' is not a port of blk");
    refused_in("block_strap_close", "floorplan.toml", ":51: key 'strap[1].track': the strap of 'vss' comes within met5's spacing");
}

#[test]
fn blocked_pin_is_named() {
    refused_in("block_blocked_pin", "blk.spice", ":3: key 'xinv1': pin in: has no free track within 8 rows outside xinv1");
}

#[test]
fn cells_alone_leave_the_block_out() {
    let out = std::env::temp_dir().join(format!("hiltile-cli-{}-cells", std::process::id()));
    let _ = fs::remove_dir_all(&out);
    let output = Command::new(env!("CARGO_BIN_EXE_hiltile"))
        .current_dir(root())
        .args(["build", "tests/cases/cli/block_good", "--out"])
        .arg(&out)
        .arg("--cells")
        .output()
        .unwrap();
    assert!(output.status.success());
    assert!(out.join("gds/sw.gds").is_file());
    assert!(!out.join("gds/blk.gds").exists());
    fs::remove_dir_all(&out).unwrap();
}
