//! hiltile build DESIGN_DIR --out OUT [--cells]

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use hiltile::design::Design;

const USAGE: &str = "usage: hiltile build DESIGN_DIR --out OUT [--cells]";

/// Design folder, output folder, and whether to draw the cells alone, without the block.
fn parse_args(args: &[String]) -> Result<(PathBuf, PathBuf, bool), String> {
    let mut design = None;
    let mut out = None;
    let mut cells_only = false;
    let mut rest = args.iter();
    match rest.next().map(String::as_str) {
        Some("build") => {}
        Some(other) => return Err(format!("unknown command '{other}'\n{USAGE}")),
        None => return Err(USAGE.to_string()),
    }
    while let Some(arg) = rest.next() {
        match arg.as_str() {
            "--out" => match rest.next() {
                Some(path) => out = Some(PathBuf::from(path)),
                None => return Err(format!("--out needs a folder\n{USAGE}")),
            },
            "--cells" => cells_only = true,
            flag if flag.starts_with('-') => return Err(format!("unknown option '{flag}'\n{USAGE}")),
            path if design.is_none() => design = Some(PathBuf::from(path)),
            extra => return Err(format!("unexpected argument '{extra}'\n{USAGE}")),
        }
    }
    match (design, out) {
        (Some(design), Some(out)) => Ok((design, out, cells_only)),
        _ => Err(USAGE.to_string()),
    }
}

fn write_all(out: &Path, outputs: &[hiltile::design::Output]) -> Result<(), String> {
    for output in outputs {
        let path = out.join(&output.path);
        if let Some(folder) = path.parent() {
            std::fs::create_dir_all(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
        }
        std::fs::write(&path, &output.bytes).map_err(|e| format!("{}: {e}", path.display()))?;
    }
    Ok(())
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let (design_dir, out, cells_only) = match parse_args(&args) {
        Ok(paths) => paths,
        Err(message) => {
            eprintln!("hiltile: {message}");
            return ExitCode::from(2);
        }
    };

    let design = match Design::load(&design_dir) {
        Ok(design) => design,
        Err(errors) => {
            for error in &errors {
                eprintln!("{error}");
            }
            eprintln!("hiltile: {} error(s); nothing written", errors.len());
            return ExitCode::from(1);
        }
    };
    let outputs = match design.outputs() {
        Ok(outputs) => outputs,
        Err(errors) => {
            for error in &errors {
                eprintln!("{error}");
            }
            eprintln!("hiltile: {} error(s); nothing written", errors.len());
            return ExitCode::from(1);
        }
    };
    let mut outputs = outputs;
    let mut report = Vec::new();
    let block = if cells_only { Ok(None) } else { hiltile::tile::build_block(&design_dir, &design) };
    match block {
        Ok(Some((block, lines))) => {
            outputs.extend(block);
            report = lines;
        }
        Ok(None) => {}
        Err(message) => {
            eprintln!("{message}");
            eprintln!("hiltile: the block cannot be built; nothing written");
            return ExitCode::from(1);
        }
    }
    if let Err(message) = write_all(&out, &outputs) {
        eprintln!("hiltile: cannot write {message}");
        return ExitCode::from(1);
    }
    for output in &outputs {
        let path = out.join(&output.path);
        match &output.note {
            Some(note) => println!("wrote {} ({note})", path.display()),
            None => println!("wrote {}", path.display()),
        }
    }
    for line in &report {
        println!("{line}");
    }
    ExitCode::SUCCESS
}
