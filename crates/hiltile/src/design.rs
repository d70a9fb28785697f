//! A design directory's prims.toml: reading, checking and drawing its cells.

use std::fmt;
use std::path::{Path, PathBuf};

use toml::de::{DeTable, DeValue};
use toml::Spanned;

use crate::device::mos::Terminals;
use crate::export;
use crate::geom::{um, Nm, GRID};
use crate::prim::pair::{check_pattern, PairParams};
use crate::tech::{MosKind, KIT, MOS_MAX_L, MOS_MAX_W, MOS_MIN_L, MOS_MIN_W};

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct InputError {
    pub file: String,
    pub line: usize,
    pub key: String,
    pub message: String,
}

impl fmt::Display for InputError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        if self.line == 0 {
            write!(f, "{}: {}", self.file, self.message)
        } else {
            write!(f, "{}:{}: key '{}': {}", self.file, self.line, self.key, self.message)
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Design {
    pub source: String,
    pub kit: String,
    pub pairs: Vec<PairParams>,
}

/// One file to write, relative to the output folder.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Output {
    pub path: PathBuf,
    pub bytes: Vec<u8>,
}

struct Reader<'a> {
    file: String,
    text: &'a str,
    errors: Vec<InputError>,
}

fn kind_name(value: &DeValue) -> &'static str {
    match value {
        DeValue::String(_) => "a string",
        DeValue::Integer(_) => "an integer",
        DeValue::Float(_) => "a float",
        DeValue::Boolean(_) => "a boolean",
        DeValue::Datetime(_) => "a date",
        DeValue::Array(_) => "an array",
        DeValue::Table(_) => "a table",
    }
}

fn is_name(text: &str) -> bool {
    let mut chars = text.chars();
    matches!(chars.next(), Some(c) if c.is_ascii_lowercase())
        && chars.all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_')
}

impl<'a> Reader<'a> {
    fn line_of(&self, offset: usize) -> usize {
        self.text[..offset.min(self.text.len())].matches('\n').count() + 1
    }

    fn fail(&mut self, offset: usize, key: &str, message: impl Into<String>) {
        self.errors.push(InputError {
            file: self.file.clone(),
            line: self.line_of(offset),
            key: key.to_string(),
            message: message.into(),
        });
    }

    /// Reports every key of `table` that is not in `known`.
    fn only(&mut self, table: &DeTable, path: &str, known: &[&str]) {
        for (key, _) in table.iter() {
            if !known.contains(&key.get_ref().as_ref()) {
                let name = join(path, key.get_ref());
                self.fail(key.span().start, &name, format!("unknown key; expected one of {}", known.join(", ")));
            }
        }
    }

    fn value<'t>(
        &mut self,
        table: &'t DeTable<'a>,
        at: usize,
        path: &str,
        key: &str,
    ) -> Option<(&'t Spanned<DeValue<'a>>, String)> {
        let name = join(path, key);
        match table.get(key) {
            Some(value) => Some((value, name)),
            None => {
                self.fail(at, &name, "missing");
                None
            }
        }
    }

    fn string(&mut self, table: &DeTable<'a>, at: usize, path: &str, key: &str) -> Option<(String, usize)> {
        let (value, name) = self.value(table, at, path, key)?;
        match value.get_ref() {
            DeValue::String(text) => Some((text.to_string(), value.span().start)),
            other => {
                let found = kind_name(other);
                self.fail(value.span().start, &name, format!("expected a string, found {found}"));
                None
            }
        }
    }

    fn net(&mut self, table: &DeTable<'a>, at: usize, path: &str, key: &str) -> Option<String> {
        let (text, offset) = self.string(table, at, path, key)?;
        if is_name(&text) {
            Some(text)
        } else {
            self.fail(offset, &join(path, key), format!("'{text}' is not a net name (lower case letters, digits and _)"));
            None
        }
    }

    /// A length in micrometres, returned in nanometres on the manufacturing grid.
    fn length(&mut self, table: &DeTable<'a>, at: usize, path: &str, key: &str) -> Option<(Nm, usize)> {
        let (value, name) = self.value(table, at, path, key)?;
        let offset = value.span().start;
        let text = match value.get_ref() {
            DeValue::Float(f) => f.as_str().replace('_', ""),
            DeValue::Integer(i) => i.as_str().replace('_', ""),
            other => {
                let found = kind_name(other);
                self.fail(offset, &name, format!("expected a length in um, found {found}"));
                return None;
            }
        };
        let microns: f64 = match text.parse() {
            Ok(v) => v,
            Err(_) => {
                self.fail(offset, &name, format!("'{text}' is not a number"));
                return None;
            }
        };
        // beyond this, nanometres no longer fit the integer geometry
        if !microns.is_finite() || microns.abs() >= 1e12 {
            self.fail(offset, &name, format!("{text} um is far past any length hiltile can draw"));
            return None;
        }
        let nm = (microns * 1000.0).round();
        if (microns * 1000.0 - nm).abs() > 1e-6 || (nm as Nm) % GRID != 0 || nm <= 0.0 {
            self.fail(offset, &name, format!("{text} um is not a positive length on the {GRID} nm grid"));
            return None;
        }
        Some((nm as Nm, offset))
    }

    fn count(&mut self, table: &DeTable<'a>, at: usize, path: &str, key: &str) -> Option<usize> {
        let (value, name) = self.value(table, at, path, key)?;
        let offset = value.span().start;
        match value.get_ref() {
            DeValue::Integer(i) => match i.as_str().replace('_', "").parse::<usize>() {
                Ok(n) if n > 0 => Some(n),
                _ => {
                    self.fail(offset, &name, format!("expected a positive whole number, found {}", i.as_str()));
                    None
                }
            },
            other => {
                let found = kind_name(other);
                self.fail(offset, &name, format!("expected a positive whole number, found {found}"));
                None
            }
        }
    }

    fn strings(&mut self, table: &DeTable<'a>, at: usize, path: &str, key: &str) -> Option<(Vec<String>, usize)> {
        let (value, name) = self.value(table, at, path, key)?;
        let offset = value.span().start;
        let DeValue::Array(items) = value.get_ref() else {
            let found = kind_name(value.get_ref());
            self.fail(offset, &name, format!("expected an array of strings, found {found}"));
            return None;
        };
        let mut list = Vec::new();
        for item in items.iter() {
            match item.get_ref() {
                DeValue::String(text) => list.push(text.to_string()),
                other => {
                    let found = kind_name(other);
                    self.fail(item.span().start, &name, format!("expected a string, found {found}"));
                    return None;
                }
            }
        }
        Some((list, offset))
    }

    fn terminals(&mut self, table: &DeTable<'a>, at: usize, path: &str, key: &str) -> Option<Terminals> {
        let (value, name) = self.value(table, at, path, key)?;
        let offset = value.span().start;
        let DeValue::Table(group) = value.get_ref() else {
            let found = kind_name(value.get_ref());
            self.fail(offset, &name, format!("expected a table of d, g and s, found {found}"));
            return None;
        };
        self.only(group, &name, &["d", "g", "s"]);
        let d = self.net(group, offset, &name, "d");
        let g = self.net(group, offset, &name, "g");
        let s = self.net(group, offset, &name, "s");
        Some(Terminals { d: d?, g: g?, s: s? })
    }

    fn pair(&mut self, table: &DeTable<'a>, at: usize, path: &str) -> Option<PairParams> {
        self.only(table, path, &["name", "device", "well", "w", "l", "fingers", "pattern", "ring", "a", "b"]);
        let name = self.net(table, at, path, "name");
        let device = self.string(table, at, path, "device");
        let kind = device.as_ref().and_then(|(text, offset)| {
            let kind = MosKind::from_name(text);
            if kind.is_none() {
                self.fail(*offset, &join(path, "device"), format!("unknown device '{text}'; hiltile draws nfet_01v8 and pfet_01v8"));
            }
            kind
        });
        let well = self.string(table, at, path, "well");
        if let (Some(kind), Some((text, offset))) = (kind, &well) {
            let expected = match kind {
                MosKind::Nfet => "substrate",
                MosKind::Pfet => "nwell",
            };
            if text != expected {
                self.fail(*offset, &join(path, "well"), format!("a {} sits in well = \"{expected}\", not \"{text}\"", kind.model()));
            }
        }
        let w = self.length(table, at, path, "w");
        let l = self.length(table, at, path, "l");
        if let (Some(kind), Some((l, offset))) = (kind, l) {
            if !(MOS_MIN_L..=MOS_MAX_L).contains(&l) {
                let message = format!("gate length {} um is outside {}", um(l), binned(kind, MOS_MIN_L, MOS_MAX_L));
                self.fail(offset, &join(path, "l"), message);
            }
        }
        let fingers = self.count(table, at, path, "fingers");
        let pattern = self.strings(table, at, path, "pattern");
        if let (Some(fingers), Some((rows, offset))) = (fingers, &pattern) {
            if let Err(err) = check_pattern(rows, fingers) {
                self.fail(*offset, &join(path, "pattern"), err.to_string());
            }
        }
        let mut width_ok = false;
        if let (Some(kind), Some((w, offset))) = (kind, w) {
            width_ok = (MOS_MIN_W..=MOS_MAX_W).contains(&w);
            if !width_ok {
                let message = format!("finger width {} um is outside {}", um(w), binned(kind, MOS_MIN_W, MOS_MAX_W));
                self.fail(offset, &join(path, "w"), message);
            }
        }
        let ring = self.net(table, at, path, "ring");
        let a = self.terminals(table, at, path, "a");
        let b = self.terminals(table, at, path, "b");
        if let (Some(a), Some(b)) = (&a, &b) {
            if a.d == b.d || a.g == b.g {
                self.fail(at, path, "groups a and b must differ in drain and gate");
            }
        }
        let (w, w_offset) = w?;
        let pair = PairParams {
            name: name?,
            kind: kind?,
            w,
            l: l?.0,
            fingers: fingers?,
            pattern: pattern?.0,
            ring_net: ring?,
            a: a?,
            b: b?,
        };
        if width_ok {
            self.total_widths(&pair, w_offset, &join(path, "w"));
        }
        Some(pair)
    }

    /// ngspice bins each netlisted device by its total width, so every device of the
    /// subcircuit must stay inside the bins, dummies included.
    fn total_widths(&mut self, pair: &PairParams, offset: usize, key: &str) {
        let mut wide: Vec<(usize, Vec<String>)> = Vec::new();
        for device in pair.subckt().devices.into_iter().filter(|d| d.w > MOS_MAX_W) {
            match wide.iter_mut().find(|(nf, _)| *nf == device.nf) {
                Some((_, names)) => names.push(device.name),
                None => wide.push((device.nf, vec![device.name])),
            }
        }
        for (nf, names) in wide {
            let names = match names.split_last() {
                Some((last, [])) => last.clone(),
                Some((last, rest)) => format!("{} and {last}", rest.join(", ")),
                None => continue,
            };
            let message = format!(
                "{names} would be {nf} x {} = {} um wide, past the {} um that the model library bins for {}; ngspice bins a device by its total width",
                um(pair.w),
                um(pair.w * nf as Nm),
                um(MOS_MAX_W),
                pair.kind.model()
            );
            self.fail(offset, key, message);
        }
    }
}

/// Offset of the `n`th `[[name]]` header line.
fn nth_header(text: &str, name: &str, n: usize) -> Option<usize> {
    let mut offset = 0;
    let mut found = 0;
    for line in text.split_inclusive('\n') {
        let bare: String = line.chars().filter(|c| !c.is_whitespace()).collect();
        if bare.starts_with(&format!("[[{name}]]")) {
            if found == n {
                return Some(offset);
            }
            found += 1;
        }
        offset += line.len();
    }
    None
}

/// The key that the line holding `offset` assigns, or "-" where it assigns none.
fn key_on_line(text: &str, offset: usize) -> String {
    let start = text[..offset.min(text.len())].rfind('\n').map_or(0, |i| i + 1);
    let line = text[start..].lines().next().unwrap_or("");
    match line.split_once('=') {
        Some((key, _)) if !key.trim().is_empty() && !key.contains('[') => key.trim().to_string(),
        _ => "-".to_string(),
    }
}

/// The bin range of a device in messages.
fn binned(kind: MosKind, low: Nm, high: Nm) -> String {
    format!("the {} to {} um that the model library bins for {}", um(low), um(high), kind.model())
}

fn join(path: &str, key: &str) -> String {
    if path.is_empty() {
        key.to_string()
    } else {
        format!("{path}.{key}")
    }
}

impl Design {
    /// Reads and checks a prims.toml text; `file` names it in messages.
    pub fn parse(file: &str, text: &str) -> Result<Design, Vec<InputError>> {
        let mut reader = Reader {
            file: file.to_string(),
            text,
            errors: Vec::new(),
        };
        let root = match DeTable::parse(text) {
            Ok(root) => root,
            Err(err) => {
                let offset = err.span().map(|s| s.start).unwrap_or(0);
                let message = err.message().trim().to_string();
                let key = key_on_line(text, offset);
                reader.fail(offset, &key, format!("not valid TOML: {message}"));
                return Err(reader.errors);
            }
        };
        let table = root.get_ref();
        reader.only(table, "", &["kit", "pair"]);

        let kit = reader.string(table, 0, "", "kit");
        if let Some((name, offset)) = &kit {
            if name != KIT {
                reader.fail(*offset, "kit", format!("unknown kit '{name}'; hiltile draws for {KIT}"));
            }
        }

        let mut pairs = Vec::new();
        match table.get("pair") {
            None => reader.fail(0, "pair", "missing; a design lists its cells as [[pair]] tables"),
            Some(value) => match value.get_ref() {
                DeValue::Array(items) => {
                    for (i, item) in items.iter().enumerate() {
                        let path = format!("pair[{i}]");
                        match item.get_ref() {
                            DeValue::Table(entry) => {
                                // a table missing a key is reported at its [[pair]] line
                                let at = nth_header(text, "pair", i).unwrap_or(item.span().start);
                                if let Some(pair) = reader.pair(entry, at, &path) {
                                    pairs.push(pair);
                                }
                            }
                            other => {
                                let found = kind_name(other);
                                reader.fail(item.span().start, &path, format!("expected a table, found {found}"));
                            }
                        }
                    }
                }
                other => {
                    let found = kind_name(other);
                    reader.fail(value.span().start, "pair", format!("expected [[pair]] tables, found {found}"));
                }
            },
        }

        // cell names are file names, so each once
        let names: Vec<&String> = pairs.iter().map(|p| &p.name).collect();
        for (i, name) in names.iter().enumerate() {
            if names[..i].contains(name) {
                reader.fail(0, &format!("pair[{i}].name"), format!("cell '{name}' is defined twice"));
            }
        }

        reader.errors.sort_by_key(|e| e.line);
        if reader.errors.is_empty() {
            Ok(Design {
                source: file.to_string(),
                kit: kit.map(|k| k.0).unwrap_or_default(),
                pairs,
            })
        } else {
            Err(reader.errors)
        }
    }

    /// Reads DESIGN_DIR/prims.toml.
    pub fn load(design_dir: &Path) -> Result<Design, Vec<InputError>> {
        let path = design_dir.join("prims.toml");
        let file = path.to_string_lossy().to_string();
        match std::fs::read_to_string(&path) {
            Ok(text) => Design::parse(&file, &text),
            Err(err) => Err(vec![InputError {
                file,
                line: 0,
                key: String::new(),
                message: format!("cannot read the file: {err}"),
            }]),
        }
    }

    /// Every file of every cell, drawn in memory: gds/, lef/ and spice/.
    pub fn outputs(&self) -> Result<Vec<Output>, Vec<String>> {
        let mut outputs = Vec::new();
        let mut errors = Vec::new();
        for pair in &self.pairs {
            let cell = match pair.draw() {
                Ok(cell) => cell,
                Err(err) => {
                    errors.push(format!("{}: cell {}: {err}", self.source, pair.name));
                    continue;
                }
            };
            let name = &pair.name;
            match export::gds_bytes(&cell) {
                Ok(bytes) => outputs.push(Output { path: PathBuf::from(format!("gds/{name}.gds")), bytes }),
                Err(err) => errors.push(err),
            }
            match export::lef_text(&cell, &self.source) {
                Ok(text) => outputs.push(Output { path: PathBuf::from(format!("lef/{name}.lef")), bytes: text.into_bytes() }),
                Err(err) => errors.push(err),
            }
            let spice = pair.subckt().to_spice(&self.source);
            outputs.push(Output { path: PathBuf::from(format!("spice/{name}.spice")), bytes: spice.into_bytes() });
        }
        if errors.is_empty() {
            Ok(outputs)
        } else {
            Err(errors)
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = r#"kit = "sky130A"

[[pair]]
name = "p"
device = "nfet_01v8"
well = "substrate"
w = 2
l = 0.5
fingers = 2
pattern = ["DABBAD"]
ring = "vss"
a = { d = "da", g = "ga", s = "s" }
b = { d = "db", g = "gb", s = "s" }
"#;

    fn errors(text: &str) -> Vec<InputError> {
        Design::parse("t.toml", text).unwrap_err()
    }

    #[test]
    fn reads_a_pair() {
        let design = Design::parse("t.toml", GOOD).unwrap();
        let pair = &design.pairs[0];
        assert_eq!((pair.w, pair.l, pair.fingers), (2000, 500, 2));
        assert_eq!(pair.ports(), vec!["da", "db", "ga", "gb", "s", "vss"]);
        assert_eq!(design.outputs().unwrap().len(), 3);
    }

    #[test]
    fn reads_the_amplifier_cells() {
        let dir = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../design/iamp");
        let design = Design::load(&dir).unwrap();
        let names: Vec<&str> = design.pairs.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(names, vec!["iamp_cmfbpair", "iamp_cmfbload"]);
    }

    #[test]
    fn wrong_kit_is_refused() {
        let found = errors(&GOOD.replace("sky130A", "nokit"));
        assert_eq!(found.len(), 1);
        assert_eq!((found[0].line, found[0].key.as_str()), (1, "kit"));
        assert!(found[0].to_string().contains("unknown kit 'nokit'"));
    }

    #[test]
    fn pfet_in_the_substrate_is_refused() {
        let found = errors(&GOOD.replace("nfet_01v8", "pfet_01v8"));
        assert_eq!(found[0].key, "pair[0].well");
        assert_eq!(found[0].line, 6);
    }

    #[test]
    fn undersized_and_duplicate_cells_are_refused() {
        let small = errors(&GOOD.replace("w = 2", "w = 0.4").replace("l = 0.5", "l = 0.145"));
        let keys: Vec<&str> = small.iter().map(|e| e.key.as_str()).collect();
        assert_eq!(keys, vec!["pair[0].w", "pair[0].l"]);
        let twice = format!("{GOOD}\n{}", &GOOD[GOOD.find("[[pair]]").unwrap()..]);
        assert!(errors(&twice).iter().any(|e| e.message.contains("defined twice")));
    }

    #[test]
    fn lengths_too_large_for_the_geometry_are_refused() {
        for text in ["1e300", "inf"] {
            let found = errors(&GOOD.replace("w = 2", &format!("w = {text}")));
            assert_eq!(found.len(), 1, "{text}");
            assert_eq!((found[0].line, found[0].key.as_str()), (7, "pair[0].w"));
            assert!(found[0].message.contains("far past any length"), "{}", found[0]);
        }
    }

    #[test]
    fn bad_net_names_and_groups_are_refused() {
        let found = errors(&GOOD.replace("d = \"db\"", "d = \"Db\""));
        assert_eq!(found[0].key, "pair[0].b.d");
        let same = errors(&GOOD.replace("d = \"db\", g = \"gb\"", "d = \"da\", g = \"gb\""));
        assert!(same[0].message.contains("must differ"));
    }
}
