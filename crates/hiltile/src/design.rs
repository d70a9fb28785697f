//! A design directory's prims.toml: reading, checking and drawing its cells.

use std::fmt;
use std::path::{Path, PathBuf};

use toml::de::{DeTable, DeValue};
use toml::Spanned;

use crate::device::mos::Terminals;
use crate::export;
use crate::geom::{um, Nm, GRID};
use crate::netlist::{Device, Size};
use crate::prim::inverter::InverterParams;
use crate::prim::mim::{MimGroup, MimParams};
use crate::prim::matched::{check_grid, letter};
use crate::prim::mirror::{MirrorGroup, MirrorParams};
use crate::prim::pair::{check_pattern, PairParams};
use crate::prim::quad::QuadParams;
use crate::prim::resistor_array::{Branch, ResistorArrayParams};
use crate::prim::switch::{SwitchBody, SwitchKind, SwitchParams};
use crate::prim::Prim;
use crate::tech::{MosKind, KIT, MOS_MAX_L, MOS_MAX_W, MOS_MIN_L, MOS_MIN_W, RES_MIN_L, RES_UNIT_MODEL};

/// Table names of the cell kinds.
pub const KINDS: [&str; 7] = ["pair", "quad", "mirror", "switch", "inverter", "resistor_array", "mim"];

/// Note on a cell's netlist when no layout generator exists for its kind.
pub const NETLIST_ONLY: &str = "netlist only, no layout generator yet";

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

/// The cells of a design, in the order of the file.
#[derive(Clone, Debug, PartialEq)]
pub struct Design {
    pub source: String,
    pub kit: String,
    pub cells: Vec<Prim>,
}

/// One file to write, relative to the output folder.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Output {
    pub path: PathBuf,
    pub bytes: Vec<u8>,
    /// Said after the path when the file is written.
    pub note: Option<String>,
}

/// One table of an array such as a mirror's groups, with where it starts and its key.
struct Entry<'t, 'a> {
    table: &'t DeTable<'a>,
    offset: usize,
    key: String,
}

/// A cell name, its key and where it stands.
struct Named {
    name: String,
    key: String,
    offset: usize,
}

struct Reader<'a> {
    file: String,
    text: &'a str,
    errors: Vec<InputError>,
    names: Vec<Named>,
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

    /// A name that ends up in the netlist; `what` says what it names in messages.
    fn identifier(&mut self, table: &DeTable<'a>, at: usize, path: &str, key: &str, what: &str) -> Option<(String, usize)> {
        let (text, offset) = self.string(table, at, path, key)?;
        if is_name(&text) {
            Some((text, offset))
        } else {
            self.fail(offset, &join(path, key), format!("'{text}' is not a {what} (lower case letters, digits and _)"));
            None
        }
    }

    fn net(&mut self, table: &DeTable<'a>, at: usize, path: &str, key: &str) -> Option<String> {
        self.identifier(table, at, path, key, "net name").map(|(text, _)| text)
    }

    /// The cell's name, kept to check that no two cells of any kind share it.
    fn cell_name(&mut self, table: &DeTable<'a>, at: usize, path: &str) -> Option<String> {
        let (name, offset) = self.identifier(table, at, path, "name", "cell name")?;
        self.names.push(Named { name: name.clone(), key: join(path, "name"), offset });
        Some(name)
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

    /// A whole number of at least `least`, which is 1 for most counts and 0 for dummies.
    fn whole(&mut self, table: &DeTable<'a>, at: usize, path: &str, key: &str, least: usize) -> Option<usize> {
        let (value, name) = self.value(table, at, path, key)?;
        let offset = value.span().start;
        let wanted = match least {
            0 => "a whole number, 0 or more",
            _ => "a positive whole number",
        };
        match value.get_ref() {
            DeValue::Integer(i) => match i.as_str().replace('_', "").parse::<usize>() {
                Ok(n) if n >= least => Some(n),
                _ => {
                    self.fail(offset, &name, format!("expected {wanted}, found {}", i.as_str()));
                    None
                }
            },
            other => {
                let found = kind_name(other);
                self.fail(offset, &name, format!("expected {wanted}, found {found}"));
                None
            }
        }
    }

    fn count(&mut self, table: &DeTable<'a>, at: usize, path: &str, key: &str) -> Option<usize> {
        self.whole(table, at, path, key, 1)
    }

    fn dummies(&mut self, table: &DeTable<'a>, at: usize, path: &str) -> Option<usize> {
        self.whole(table, at, path, "dummies", 0)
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

    /// An array of tables such as a mirror's groups, and the offset of the array.
    fn tables<'t>(&mut self, table: &'t DeTable<'a>, at: usize, path: &str, key: &str) -> Option<(Vec<Entry<'t, 'a>>, usize)> {
        let (value, name) = self.value(table, at, path, key)?;
        let offset = value.span().start;
        let DeValue::Array(items) = value.get_ref() else {
            let found = kind_name(value.get_ref());
            self.fail(offset, &name, format!("expected an array of tables, found {found}"));
            return None;
        };
        let mut list = Vec::new();
        for (i, item) in items.iter().enumerate() {
            let entry = format!("{name}[{i}]");
            match item.get_ref() {
                DeValue::Table(group) => list.push(Entry { table: group, offset: item.span().start, key: entry }),
                other => {
                    let found = kind_name(other);
                    self.fail(item.span().start, &entry, format!("expected a table, found {found}"));
                }
            }
        }
        Some((list, offset))
    }

    /// Drain, gate and source nets held by `table` itself.
    fn dgs(&mut self, table: &DeTable<'a>, at: usize, path: &str) -> Option<Terminals> {
        let d = self.net(table, at, path, "d");
        let g = self.net(table, at, path, "g");
        let s = self.net(table, at, path, "s");
        Some(Terminals { d: d?, g: g?, s: s? })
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
        self.dgs(group, offset, &name)
    }

    fn mos_kind(&mut self, table: &DeTable<'a>, at: usize, path: &str) -> Option<(MosKind, usize)> {
        let (text, offset) = self.string(table, at, path, "device")?;
        let kind = MosKind::from_name(&text);
        if kind.is_none() {
            self.fail(offset, &join(path, "device"), format!("unknown device '{text}'; hiltile draws nfet_01v8 and pfet_01v8"));
        }
        kind.map(|kind| (kind, offset))
    }

    /// A gate length, checked against the bins of `kinds` (none where the device is unknown).
    fn gate_length(&mut self, table: &DeTable<'a>, at: usize, path: &str, kinds: &[MosKind]) -> Option<Nm> {
        let (l, offset) = self.length(table, at, path, "l")?;
        if !kinds.is_empty() && !(MOS_MIN_L..=MOS_MAX_L).contains(&l) {
            let message = format!("gate length {} um is outside {}", um(l), binned(kinds, MOS_MIN_L, MOS_MAX_L));
            self.fail(offset, &join(path, "l"), message);
        }
        Some(l)
    }

    /// A finger width, or a device's width where `what` says so, checked against the bins.
    fn width(&mut self, table: &DeTable<'a>, at: usize, path: &str, key: &str, kinds: &[MosKind], what: &str) -> Option<(Nm, usize)> {
        let (w, offset) = self.length(table, at, path, key)?;
        if !kinds.is_empty() && !(MOS_MIN_W..=MOS_MAX_W).contains(&w) {
            let message = format!("{what} {} um is outside {}", um(w), binned(kinds, MOS_MIN_W, MOS_MAX_W));
            self.fail(offset, &join(path, key), message);
        }
        Some((w, offset))
    }

    /// ngspice bins each netlisted device by its total width, so every device of the
    /// subcircuit must stay inside the bins, dummies included. `w` is the finger width,
    /// already inside the bins.
    fn total_widths(&mut self, devices: &[Device], w: Nm, offset: usize, key: &str) {
        let mut wide: Vec<(usize, &str, Vec<&str>)> = Vec::new();
        for device in devices {
            let Size::Mos { w: total, nf, .. } = device.size else { continue };
            if total <= MOS_MAX_W {
                continue;
            }
            match wide.iter_mut().find(|(n, model, _)| *n == nf && *model == device.model) {
                Some((_, _, names)) => names.push(&device.name),
                None => wide.push((nf, &device.model, vec![&device.name])),
            }
        }
        for (nf, model, names) in wide {
            let names = match names.split_last() {
                Some((last, [])) => last.to_string(),
                Some((last, rest)) => format!("{} and {last}", rest.join(", ")),
                None => continue,
            };
            let message = format!(
                "{names} would be {nf} x {} = {} um wide, past the {} um that the model library bins for {model}; ngspice bins a device by its total width",
                um(w),
                um(w * nf as Nm),
                um(MOS_MAX_W),
            );
            self.fail(offset, key, message);
        }
    }

    /// Names of the groups or branches of one cell, which become instance names.
    fn group_names(&mut self, names: &[(String, usize, String)], reserved: Option<&str>, plural: &str) {
        for (i, (name, offset, key)) in names.iter().enumerate() {
            if Some(name.as_str()) == reserved {
                self.fail(*offset, key, format!("'{name}' is taken by the dummies' instances"));
            } else if names[..i].iter().any(|(other, _, _)| other == name) {
                self.fail(*offset, key, format!("'{name}' names two {plural} of this cell"));
            }
        }
    }

    fn cell(&mut self, kind: &str, table: &DeTable<'a>, at: usize, path: &str) -> Option<Prim> {
        match kind {
            "pair" => self.pair(table, at, path).map(Prim::Pair),
            "quad" => self.quad(table, at, path).map(Prim::Quad),
            "mirror" => self.mirror(table, at, path).map(Prim::Mirror),
            "switch" => self.switch(table, at, path).map(Prim::Switch),
            "inverter" => self.inverter(table, at, path).map(Prim::Inverter),
            "resistor_array" => self.resistor_array(table, at, path).map(Prim::ResistorArray),
            "mim" => self.mim(table, at, path).map(Prim::Mim),
            _ => None,
        }
    }

    fn pair(&mut self, table: &DeTable<'a>, at: usize, path: &str) -> Option<PairParams> {
        self.only(table, path, &["name", "device", "well", "w", "l", "fingers", "pattern", "ring", "a", "b"]);
        let name = self.cell_name(table, at, path);
        let kind = self.mos_kind(table, at, path).map(|(kind, _)| kind);
        let kinds: Vec<MosKind> = kind.into_iter().collect();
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
        let w = self.width(table, at, path, "w", &kinds, "finger width");
        let l = self.gate_length(table, at, path, &kinds);
        let fingers = self.count(table, at, path, "fingers");
        let pattern = self.strings(table, at, path, "pattern");
        if let (Some(fingers), Some((rows, offset))) = (fingers, &pattern) {
            if let Err(err) = check_pattern(rows, fingers) {
                self.fail(*offset, &join(path, "pattern"), err.to_string());
            }
        }
        let ring = self.net(table, at, path, "ring");
        let a = self.terminals(table, at, path, "a");
        let b = self.terminals(table, at, path, "b");
        self.distinct_groups(&a, &b, at, path);
        let (w, w_offset) = w?;
        let pair = PairParams {
            name: name?,
            kind: kind?,
            w,
            l: l?,
            fingers: fingers?,
            pattern: pattern?.0,
            ring_net: ring?,
            a: a?,
            b: b?,
        };
        if (MOS_MIN_W..=MOS_MAX_W).contains(&w) {
            self.total_widths(&pair.subckt().devices, w, w_offset, &join(path, "w"));
        }
        Some(pair)
    }

    fn distinct_groups(&mut self, a: &Option<Terminals>, b: &Option<Terminals>, at: usize, path: &str) {
        if let (Some(a), Some(b)) = (a, b) {
            if a.d == b.d || a.g == b.g {
                self.fail(at, path, "groups a and b must differ in drain and gate");
            }
        }
    }

    /// Each side of a quad sits in pockets tied to its own source, so the sources and the
    /// gates must differ; a shared drain, as in a pair of source followers, is allowed.
    fn distinct_pockets(&mut self, a: &Option<Terminals>, b: &Option<Terminals>, at: usize, path: &str) {
        if let (Some(a), Some(b)) = (a, b) {
            if a.s == b.s || a.g == b.g {
                self.fail(at, path, "groups a and b of a quad must differ in source and gate");
            }
        }
    }

    fn quad(&mut self, table: &DeTable<'a>, at: usize, path: &str) -> Option<QuadParams> {
        self.only(table, path, &["name", "device", "w", "l", "fingers", "dummies", "a", "b", "well", "ring"]);
        let name = self.cell_name(table, at, path);
        let kind = self.mos_kind(table, at, path);
        if let Some((MosKind::Pfet, offset)) = kind {
            let message = "the quad's devices sit in isolated p-well pockets, so device must be nfet_01v8";
            self.fail(offset, &join(path, "device"), message);
        }
        let nfet = [MosKind::Nfet];
        let w = self.width(table, at, path, "w", &nfet, "finger width");
        let l = self.gate_length(table, at, path, &nfet);
        let fingers = self.count(table, at, path, "fingers");
        let dummies = self.dummies(table, at, path);
        let a = self.terminals(table, at, path, "a");
        let b = self.terminals(table, at, path, "b");
        self.distinct_pockets(&a, &b, at, path);
        let well = self.net(table, at, path, "well");
        let ring = self.net(table, at, path, "ring");
        let (w, w_offset) = w?;
        if kind?.0 != MosKind::Nfet {
            return None;
        }
        let quad = QuadParams {
            name: name?,
            w,
            l: l?,
            fingers: fingers?,
            dummies: dummies?,
            a: a?,
            b: b?,
            well_net: well?,
            ring_net: ring?,
        };
        if (MOS_MIN_W..=MOS_MAX_W).contains(&w) {
            self.total_widths(&quad.subckt().devices, w, w_offset, &join(path, "w"));
        }
        Some(quad)
    }

    fn mirror(&mut self, table: &DeTable<'a>, at: usize, path: &str) -> Option<MirrorParams> {
        self.only(table, path, &["name", "device", "w", "l", "ring", "dummies", "groups", "pattern"]);
        let name = self.cell_name(table, at, path);
        let kind = self.mos_kind(table, at, path).map(|(kind, _)| kind);
        let kinds: Vec<MosKind> = kind.into_iter().collect();
        let w = self.width(table, at, path, "w", &kinds, "unit width");
        let l = self.gate_length(table, at, path, &kinds);
        let ring = self.net(table, at, path, "ring");
        let dummies = self.dummies(table, at, path);

        let mut groups = Some(Vec::new());
        let mut names = Vec::new();
        if let Some((tables, offset)) = self.tables(table, at, path, "groups") {
            if tables.len() < 2 {
                let message = format!("a mirror needs at least two groups, found {}", tables.len());
                self.fail(offset, &join(path, "groups"), message);
                groups = None;
            }
            for Entry { table: group, offset, key } in tables {
                self.only(group, &key, &["name", "units", "d", "g", "s"]);
                let name = self.identifier(group, offset, &key, "name", "group name");
                let units = self.count(group, offset, &key, "units");
                let nets = self.dgs(group, offset, &key);
                if let Some((name, name_offset)) = &name {
                    names.push((name.clone(), *name_offset, join(&key, "name")));
                }
                match (name, units, nets, groups.as_mut()) {
                    (Some((name, _)), Some(units), Some(nets), Some(list)) => list.push(MirrorGroup { name, units, nets }),
                    _ => groups = None,
                }
            }
        } else {
            groups = None;
        }
        self.group_names(&names, Some("dummy"), "groups");

        // a pattern makes a layout: one centroid for every group, and its dummies are the netlist's
        let pattern = if table.get("pattern").is_some() { Some(self.strings(table, at, path, "pattern")?) } else { None };
        if let (Some((rows, offset)), Some(list), Some(count)) = (&pattern, &groups, dummies) {
            let counts: Vec<(char, usize)> = list.iter().enumerate().map(|(k, g)| (letter(k), g.units)).collect();
            if let Err(err) = check_grid(rows, &counts, "units") {
                self.fail(*offset, &join(path, "pattern"), err.to_string());
            } else {
                let drawn: usize = rows.iter().map(|row| row.matches('D').count()).sum();
                if drawn != count {
                    self.fail(*offset, &join(path, "pattern"), format!("the pattern holds {drawn} dummies where dummies = {count}"));
                }
            }
        }

        let (w, w_offset) = w?;
        let mirror = MirrorParams {
            name: name?,
            kind: kind?,
            w,
            l: l?,
            ring_net: ring?,
            dummies: dummies?,
            groups: groups?,
            pattern: pattern.map(|(rows, _)| rows),
        };
        if (MOS_MIN_W..=MOS_MAX_W).contains(&w) {
            self.total_widths(&mirror.subckt().devices, w, w_offset, &join(path, "w"));
        }
        Some(mirror)
    }

    fn switch(&mut self, table: &DeTable<'a>, at: usize, path: &str) -> Option<SwitchParams> {
        self.only(table, path, &["name", "kind", "l", "wn", "wp", "body"]);
        let name = self.cell_name(table, at, path);
        let tgate = match self.string(table, at, path, "kind") {
            Some((text, _)) if text == "nfet" => Some(false),
            Some((text, _)) if text == "tgate" => Some(true),
            Some((text, offset)) => {
                self.fail(offset, &join(path, "kind"), format!("unknown switch kind '{text}'; expected \"nfet\" or \"tgate\""));
                None
            }
            None => None,
        };
        let kinds: &[MosKind] = match tgate {
            Some(false) => &[MosKind::Nfet],
            Some(true) => &[MosKind::Nfet, MosKind::Pfet],
            None => &[MosKind::Nfet],
        };
        let l = self.gate_length(table, at, path, kinds);
        let wn = self.width(table, at, path, "wn", &[MosKind::Nfet], "nfet width");
        let wp = match tgate {
            Some(true) => self.width(table, at, path, "wp", &[MosKind::Pfet], "pfet width").map(Some),
            Some(false) => {
                if let Some((key, _)) = table.get_key_value("wp") {
                    self.fail(key.span().start, &join(path, "wp"), "an nfet switch has no pfet; wp is for kind = \"tgate\"");
                }
                Some(None)
            }
            None => None,
        };
        let body = match self.string(table, at, path, "body") {
            Some((text, _)) if text == "vss" => Some(SwitchBody::Vss),
            Some((text, _)) if text == "a" => Some(SwitchBody::A),
            Some((text, offset)) => {
                let message = format!("unknown body '{text}'; expected \"vss\", or \"a\" for a switch in an isolated p-well");
                self.fail(offset, &join(path, "body"), message);
                None
            }
            None => None,
        };
        let kind = match wp? {
            Some((wp, _)) => SwitchKind::Tgate { wp },
            None => SwitchKind::Nfet,
        };
        Some(SwitchParams {
            name: name?,
            kind,
            l: l?,
            wn: wn?.0,
            body: body?,
        })
    }

    fn inverter(&mut self, table: &DeTable<'a>, at: usize, path: &str) -> Option<InverterParams> {
        self.only(table, path, &["name", "wn", "wp", "l"]);
        let name = self.cell_name(table, at, path);
        let wn = self.width(table, at, path, "wn", &[MosKind::Nfet], "nfet width");
        let wp = self.width(table, at, path, "wp", &[MosKind::Pfet], "pfet width");
        let l = self.gate_length(table, at, path, &[MosKind::Nfet, MosKind::Pfet]);
        Some(InverterParams {
            name: name?,
            wn: wn?.0,
            wp: wp?.0,
            l: l?,
        })
    }

    fn resistor_array(&mut self, table: &DeTable<'a>, at: usize, path: &str) -> Option<ResistorArrayParams> {
        self.only(table, path, &["name", "unit_l", "body", "dummies", "branches"]);
        let name = self.cell_name(table, at, path);
        let unit_l = self.length(table, at, path, "unit_l");
        if let Some((l, offset)) = unit_l {
            if l < RES_MIN_L {
                let message = format!(
                    "unit length {} um is below the {} um that the kit's device generator draws for {RES_UNIT_MODEL}",
                    um(l),
                    um(RES_MIN_L)
                );
                self.fail(offset, &join(path, "unit_l"), message);
            }
        }
        let body = self.net(table, at, path, "body");
        let dummies = self.dummies(table, at, path);

        let mut branches = Some(Vec::new());
        let mut names = Vec::new();
        if let Some((tables, offset)) = self.tables(table, at, path, "branches") {
            if tables.is_empty() {
                self.fail(offset, &join(path, "branches"), "a resistor array needs at least one branch");
                branches = None;
            }
            for Entry { table: entry, offset, key } in tables {
                self.only(entry, &key, &["name", "a", "b", "series", "parallel"]);
                let name = self.identifier(entry, offset, &key, "name", "branch name");
                let a = self.net(entry, offset, &key, "a");
                let b = self.net(entry, offset, &key, "b");
                if let (Some(a), Some(b)) = (&a, &b) {
                    if a == b {
                        self.fail(offset, &key, format!("a branch joins two different nets, but a and b are both '{a}'"));
                    }
                }
                let series = self.count(entry, offset, &key, "series");
                let parallel = self.count(entry, offset, &key, "parallel");
                if let Some((name, name_offset)) = &name {
                    names.push((name.clone(), *name_offset, join(&key, "name")));
                }
                match (name, a, b, series, parallel, branches.as_mut()) {
                    (Some((name, _)), Some(a), Some(b), Some(series), Some(parallel), Some(list)) => {
                        list.push(Branch { name, a, b, series, parallel })
                    }
                    _ => branches = None,
                }
            }
        } else {
            branches = None;
        }
        self.group_names(&names, None, "branches");

        let array = ResistorArrayParams {
            name: name?,
            unit_l: unit_l?.0,
            body_net: body?,
            dummies: dummies?,
            branches: branches?,
        };

        // an inner node that is also a port would short units out
        let ports = array.ports();
        for (branch, (_, offset, key)) in array.branches.iter().zip(&names) {
            if let Some(node) = branch.inner_nodes().into_iter().find(|n| ports.contains(n)) {
                self.fail(*offset, key, format!("the branch's inner node '{node}' is also a net of the cell"));
            }
        }
        Some(array)
    }

    fn mim(&mut self, table: &DeTable<'a>, at: usize, path: &str) -> Option<MimParams> {
        self.only(table, path, &["name", "unit_w", "unit_l", "dummies", "dummy_net", "groups"]);
        let name = self.cell_name(table, at, path);
        let unit_w = self.length(table, at, path, "unit_w");
        let unit_l = self.length(table, at, path, "unit_l");
        let dummies = self.dummies(table, at, path);
        let dummy_net = self.net(table, at, path, "dummy_net");

        let mut groups = Some(Vec::new());
        let mut names = Vec::new();
        if let Some((tables, offset)) = self.tables(table, at, path, "groups") {
            if tables.is_empty() {
                self.fail(offset, &join(path, "groups"), "a capacitor array needs at least one group");
                groups = None;
            }
            for Entry { table: entry, offset, key } in tables {
                self.only(entry, &key, &["name", "units", "top", "bottom"]);
                let name = self.identifier(entry, offset, &key, "name", "group name");
                let units = self.count(entry, offset, &key, "units");
                let top = self.net(entry, offset, &key, "top");
                let bottom = self.net(entry, offset, &key, "bottom");
                if let (Some(top), Some(bottom)) = (&top, &bottom) {
                    if top == bottom {
                        self.fail(offset, &key, format!("top and bottom are both '{top}'"));
                    }
                }
                if let Some((name, name_offset)) = &name {
                    names.push((name.clone(), *name_offset, join(&key, "name")));
                }
                match (name, units, top, bottom, groups.as_mut()) {
                    (Some((name, _)), Some(units), Some(top), Some(bottom), Some(list)) => {
                        list.push(MimGroup { name, units, top, bottom })
                    }
                    _ => groups = None,
                }
            }
        } else {
            groups = None;
        }
        self.group_names(&names, Some("dummy"), "groups");

        Some(MimParams {
            name: name?,
            unit_w: unit_w?.0,
            unit_l: unit_l?.0,
            dummies: dummies?,
            dummy_net: dummy_net?,
            groups: groups?,
        })
    }

    /// Cell names are file names, so each is used once over all kinds.
    fn unique_names(&mut self) {
        let mut names = std::mem::take(&mut self.names);
        names.sort_by_key(|n| n.offset);
        for (i, named) in names.iter().enumerate() {
            if let Some(first) = names[..i].iter().find(|n| n.name == named.name) {
                let line = self.line_of(first.offset);
                let message = format!("cell '{}' is defined twice, first on line {line} as {}", named.name, first.key);
                self.fail(named.offset, &named.key, message);
            }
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

/// The bin range of one or more devices in messages.
fn binned(kinds: &[MosKind], low: Nm, high: Nm) -> String {
    let models: Vec<&str> = kinds.iter().map(|k| k.model()).collect();
    format!("the {} to {} um that the model library bins for {}", um(low), um(high), models.join(" and "))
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
            names: Vec::new(),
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
        let mut known = vec!["kit"];
        known.extend(KINDS);
        reader.only(table, "", &known);

        let kit = reader.string(table, 0, "", "kit");
        if let Some((name, offset)) = &kit {
            if name != KIT {
                reader.fail(*offset, "kit", format!("unknown kit '{name}'; hiltile draws for {KIT}"));
            }
        }

        let mut cells: Vec<(usize, Prim)> = Vec::new();
        for kind in KINDS {
            let Some(value) = table.get(kind) else { continue };
            let DeValue::Array(items) = value.get_ref() else {
                let found = kind_name(value.get_ref());
                reader.fail(value.span().start, kind, format!("expected [[{kind}]] tables, found {found}"));
                continue;
            };
            for (i, item) in items.iter().enumerate() {
                let path = format!("{kind}[{i}]");
                match item.get_ref() {
                    DeValue::Table(entry) => {
                        // a table missing a key is reported at its [[kind]] line
                        let at = nth_header(text, kind, i).unwrap_or(item.span().start);
                        if let Some(cell) = reader.cell(kind, entry, at, &path) {
                            cells.push((at, cell));
                        }
                    }
                    other => {
                        let found = kind_name(other);
                        reader.fail(item.span().start, &path, format!("expected a table, found {found}"));
                    }
                }
            }
        }
        if !KINDS.iter().any(|kind| table.contains_key(*kind)) {
            let tables: Vec<String> = KINDS.iter().map(|kind| format!("[[{kind}]]")).collect();
            reader.fail(0, "-", format!("no cells; a design lists its cells as {} tables", tables.join(", ")));
        }
        reader.unique_names();

        reader.errors.sort_by_key(|e| e.line);
        if reader.errors.is_empty() {
            cells.sort_by_key(|(at, _)| *at);
            Ok(Design {
                source: file.to_string(),
                kit: kit.map(|k| k.0).unwrap_or_default(),
                cells: cells.into_iter().map(|(_, cell)| cell).collect(),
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

    /// Every file of every cell, drawn in memory: gds/ and lef/ for kinds with a layout
    /// generator, spice/ for all.
    pub fn outputs(&self) -> Result<Vec<Output>, Vec<String>> {
        let mut outputs = Vec::new();
        let mut errors = Vec::new();
        for cell in &self.cells {
            let name = cell.name();
            let mut note = None;
            match cell.draw() {
                Some(Ok(drawn)) => {
                    match export::gds_bytes(&drawn) {
                        Ok(bytes) => outputs.push(Output { path: PathBuf::from(format!("gds/{name}.gds")), bytes, note: cell.edge_note() }),
                        Err(err) => errors.push(err),
                    }
                    match export::lef_text(&drawn, &self.source) {
                        Ok(text) => outputs.push(Output {
                            path: PathBuf::from(format!("lef/{name}.lef")),
                            bytes: text.into_bytes(),
                            note: None,
                        }),
                        Err(err) => errors.push(err),
                    }
                }
                Some(Err(err)) => {
                    errors.push(format!("{}: cell {name}: {err}", self.source));
                    continue;
                }
                None => note = Some(NETLIST_ONLY.to_string()),
            }
            let spice = cell.subckt().to_spice(&self.source);
            outputs.push(Output { path: PathBuf::from(format!("spice/{name}.spice")), bytes: spice.into_bytes(), note });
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
        let Prim::Pair(pair) = &design.cells[0] else { panic!("not a pair") };
        assert_eq!((pair.w, pair.l, pair.fingers), (2000, 500, 2));
        assert_eq!(pair.ports(), vec!["da", "db", "ga", "gb", "s", "vss"]);
        assert_eq!(design.outputs().unwrap().len(), 3);
    }

    #[test]
    fn reads_the_amplifier_cells() {
        let dir = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../design/iamp");
        let design = Design::load(&dir).unwrap();
        let names: Vec<&str> = design.cells.iter().map(|c| c.name()).collect();
        // the first cells and one of each kind that the amplifier needs; the whole list is
        // written by sizing/iamp.py
        for name in ["iamp_cmfbpair", "iamp_cmfbload", "iamp_inquad", "iamp_nmirror", "iamp_r1", "iamp_tee_a", "iamp_sense",
                     "iamp_trimsw_g1", "iamp_invdrive"] {
            assert!(names.contains(&name), "{name} is not in design/iamp/prims.toml");
        }
    }

    /// Every matched cell of the amplifier with an even number of groups sits on its axis:
    /// counterpart pins mirror about the centre line, a net of both halves has a pin on each
    /// side, the ring's pin is on the centre line, and the width is an even number of pitches.
    #[test]
    fn matched_cells_have_mirrored_pins() {
        let dir = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../design/iamp");
        let design = Design::load(&dir).unwrap();
        let mut checked = 0;
        for cell in &design.cells {
            let set = match cell {
                Prim::Pair(p) => p.set(),
                Prim::Mirror(p) => match p.set() {
                    Some(set) => set,
                    None => continue,
                },
                _ => continue,
            };
            if set.groups.len() % 2 != 0 {
                continue;
            }
            let drawn = cell.draw().unwrap().unwrap();
            let width = drawn.bbox().unwrap().x1;
            assert_eq!(width % (2 * crate::tech::MET2_PITCH), 0, "{}: width {width} nm", set.name);
            let xs = |net: &str| -> Vec<Nm> {
                let mut found: Vec<Nm> = drawn.pins.iter().filter(|p| p.name == net).map(|p| p.rect.centre().x).collect();
                found.sort();
                found
            };
            let (west, east) = set.spine_sides();
            for (w, e) in west.iter().zip(&east) {
                let (wx, ex) = (xs(w), xs(e));
                if w == e {
                    assert_eq!(wx.len(), 2, "{}: {w} wants a pin on each side", set.name);
                    assert_eq!(wx[0] + wx[1], width, "{}: {w}'s pins do not mirror", set.name);
                } else {
                    assert_eq!((wx.len(), ex.len()), (1, 1), "{}: {w} and {e}", set.name);
                    assert_eq!(wx[0] + ex[0], width, "{}: {w} at {} and {e} at {} do not mirror", set.name, wx[0], ex[0]);
                }
            }
            let ring = xs(&set.ring_net);
            assert_eq!(ring, vec![width / 2], "{}: the ring's pin is off the centre line", set.name);
            checked += 1;
        }
        assert!(checked >= 8, "only {checked} matched cells checked");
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

    #[test]
    fn a_quad_may_share_its_drain_but_not_its_source() {
        let quad = |a: &str, b: &str| {
            format!(
                "kit = \"sky130A\"\n[[quad]]\nname = \"q\"\ndevice = \"nfet_01v8\"\nw = 4.0\nl = 0.5\nfingers = 2\n\
                 dummies = 2\na = {a}\nb = {b}\nwell = \"vdd\"\nring = \"vss\"\n"
            )
        };
        let followers = quad("{ d = \"vdd\", g = \"pa\", s = \"la\" }", "{ d = \"vdd\", g = \"pb\", s = \"lb\" }");
        assert!(Design::parse("t.toml", &followers).is_ok());
        let one_source = quad("{ d = \"da\", g = \"pa\", s = \"l\" }", "{ d = \"db\", g = \"pb\", s = \"l\" }");
        let found = errors(&one_source);
        assert_eq!(found.len(), 1);
        assert!(found[0].message.contains("differ in source and gate"), "{}", found[0]);
        let one_gate = quad("{ d = \"da\", g = \"p\", s = \"la\" }", "{ d = \"db\", g = \"p\", s = \"lb\" }");
        assert!(errors(&one_gate)[0].message.contains("differ in source and gate"));
    }

    const KINDS_GOOD: &str = include_str!("../../../tests/cases/cli/kinds_good/prims.toml");

    /// Line of the first line holding `needle`.
    fn line_with(text: &str, needle: &str) -> usize {
        text.lines().position(|l| l.contains(needle)).expect(needle) + 1
    }

    /// KINDS_GOOD with one edit must fail with exactly one error, on the first changed line.
    fn refused(from: &str, to: &str, key: &str, fragment: &str) {
        let text = KINDS_GOOD.replacen(from, to, 1);
        assert_ne!(text, KINDS_GOOD, "'{from}' not found");
        let found = errors(&text);
        assert_eq!(found.len(), 1, "{to}: {found:?}");
        let start = KINDS_GOOD[..KINDS_GOOD.find(from).unwrap()].matches('\n').count() + 1;
        let changed = to.lines().zip(from.lines()).take_while(|(new, old)| new == old).count();
        let line = start + changed;
        assert_eq!((found[0].line, found[0].key.as_str()), (line, key), "{}", found[0]);
        assert!(found[0].message.contains(fragment), "{}", found[0]);
    }

    #[test]
    fn reads_one_cell_of_every_kind() {
        let design = Design::parse("t.toml", KINDS_GOOD).unwrap();
        let names: Vec<&str> = design.cells.iter().map(|c| c.name()).collect();
        assert_eq!(names, ["k_pair", "k_quad", "k_mirror", "k_tgate", "k_nswitch", "k_inv", "k_res", "k_mim"]);
        let Prim::Quad(quad) = &design.cells[1] else { panic!("not a quad") };
        assert_eq!((quad.w, quad.l, quad.fingers, quad.dummies, quad.well_net.as_str()), (4000, 500, 4, 2, "vdd"));
        let Prim::Switch(tgate) = &design.cells[3] else { panic!("not a switch") };
        assert_eq!(tgate.kind, SwitchKind::Tgate { wp: 2000 });
        let Prim::ResistorArray(array) = &design.cells[6] else { panic!("not a resistor array") };
        assert_eq!((array.unit_l, array.branches.len(), array.branches[0].series), (10_000, 2, 2));

        // gds and lef for every cell but the mirror without a pattern, a netlist for every cell
        let outputs = design.outputs().unwrap();
        let paths: Vec<String> = outputs.iter().map(|o| o.path.display().to_string()).collect();
        assert_eq!(&paths[..6], ["gds/k_pair.gds", "lef/k_pair.lef", "spice/k_pair.spice", "gds/k_quad.gds", "lef/k_quad.lef", "spice/k_quad.spice"]);
        assert_eq!(outputs.len(), 7 * 3 + 1);
        for output in &outputs {
            let netlist_only = output.path.ends_with("k_mirror.spice");
            let pair_gds = output.path.ends_with("k_pair.gds");
            assert_eq!(output.note.is_some(), netlist_only || pair_gds, "{}", output.path.display());
        }
        let edges = outputs[0].note.as_deref().unwrap();
        assert!(edges.starts_with("fingers beside a diffusion break or a row end: A 2 of 2, B 0 of 2"), "{edges}");
    }

    #[test]
    fn kinds_refuse_bad_values_at_their_line() {
        refused("device = \"nfet_01v8\"\nw = 4.0", "device = \"pfet_01v8\"\nw = 4.0", "quad[0].device", "must be nfet_01v8");
        refused("w = 4.0", "w = 300", "quad[0].w", "xa and xb would be 4 x 300 = 1200 um wide");
        refused("dummies = 2\na =", "dummies = -1\na =", "quad[0].dummies", "expected a whole number, 0 or more");
        let tail = "  { name = \"tail\", units = 4, d = \"tail\", g = \"bias\", s = \"vdd\" },\n";
        let one_group = KINDS_GOOD.replace(tail, "");
        let found = errors(&one_group);
        assert_eq!(found.len(), 1);
        assert_eq!((found[0].line, found[0].key.as_str()), (line_with(&one_group, "groups = ["), "mirror[0].groups"));
        assert!(found[0].message.contains("at least two groups, found 1"), "{}", found[0]);
        refused("{ name = \"tail\", units = 4,", "{ name = \"dummy\", units = 4,", "mirror[0].groups[1].name", "taken by the dummies");
        refused("{ name = \"tail\", units = 4,", "{ name = \"tail\", units = 0,", "mirror[0].groups[1].units", "positive whole number");
        refused("device = \"pfet_01v8\"", "device = \"pfet\"", "mirror[0].device", "unknown device 'pfet'");
        refused("kind = \"tgate\"", "kind = \"pmos\"", "switch[0].kind", "unknown switch kind 'pmos'");
        refused("wn = 0.5\nbody", "wn = 0.5\nwp = 1.0\nbody", "switch[1].wp", "an nfet switch has no pfet");
        refused("body = \"a\"", "body = \"b\"", "switch[1].body", "unknown body 'b'");
        refused("wn = 1.0\nwp = 2.0", "wn = 1.0\nwp = 1011", "switch[0].wp", "pfet width 1011 um is outside");
        refused("l = 0.15\n\n[[resistor", "l = 0.145\n\n[[resistor", "inverter[0].l", "the 0.15 to 20.195 um that the model library bins for sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8");
        refused("unit_l = 10.0", "unit_l = 0.495", "resistor_array[0].unit_l", "below the 0.5 um");
        refused("series = 1, parallel = 1", "series = 1, parallel = 0", "resistor_array[0].branches[1].parallel", "positive whole number");
        refused("b = \"mid\", series = 2", "b = \"top_0_1\", series = 2", "resistor_array[0].branches[0].name", "inner node 'top_0_1'");
        refused("units = 1, top = \"outp\"", "units = 0, top = \"outp\"", "mim[0].groups[1].units", "positive whole number");
        refused("unit_w = 5.0", "unit_w = 5.001", "mim[0].unit_w", "not a positive length on the 5 nm grid");
        refused("top = \"outp\", bottom = \"vss\"", "top = \"outp\", bottom = \"outp\"", "mim[0].groups[1]", "top and bottom are both 'outp'");
        refused("name = \"k_inv\"", "name = \"k_quad\"", "inverter[0].name", "cell 'k_quad' is defined twice, first on line 18 as quad[0].name");
    }

    #[test]
    fn a_design_without_cells_is_refused() {
        let found = errors("kit = \"sky130A\"\n");
        assert_eq!(found.len(), 1);
        assert!(found[0].message.contains("[[pair]], [[quad]], [[mirror]]"), "{}", found[0]);
    }
}
