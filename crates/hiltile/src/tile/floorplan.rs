//! floorplan.toml: rows of schematic instances, the block's ports and its mirrored nets.

use std::path::Path;

use toml::de::{DeTable, DeValue};

use crate::design::InputError;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Orient {
    /// as drawn
    N,
    /// flipped top to bottom
    MX,
    /// flipped left to right, the image about a vertical axis
    MY,
    R180,
}

impl Orient {
    fn from_name(name: &str) -> Option<Orient> {
        match name {
            "N" => Some(Orient::N),
            "MX" => Some(Orient::MX),
            "MY" => Some(Orient::MY),
            "R180" => Some(Orient::R180),
            _ => None,
        }
    }

    pub fn flips_x(self) -> bool {
        matches!(self, Orient::MY | Orient::R180)
    }

    pub fn flips_y(self) -> bool {
        matches!(self, Orient::MX | Orient::R180)
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Edge {
    Bottom,
    Top,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Placement {
    pub instance: String,
    pub orient: Orient,
    /// met2 tracks of space before the cell
    pub space: usize,
    pub line: usize,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Row {
    /// met3 tracks below the row
    pub gap: usize,
    /// the instance centred on the axis; without one the row as a whole is centred
    pub centre: Option<String>,
    pub cells: Vec<Placement>,
    pub line: usize,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Port {
    pub net: String,
    pub edge: Edge,
    /// met2 track counted from the axis, negative to the left
    pub track: i64,
    pub line: usize,
}

/// A net split at a resistor array's end: the force pin carries the current and the sense
/// pin, beside it, goes to the sense instance alone.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Kelvin {
    pub net: String,
    pub array: String,
    pub sense: String,
    pub line: usize,
}

/// A supply strap on met5: it runs in from the block's bottom or top edge, where it is the
/// net's port, past `rows` rows into the channel beyond them, and every pin of the net is
/// routed to it.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Strap {
    pub net: String,
    pub edge: Edge,
    /// centre, in met2 tracks counted from the axis
    pub track: i64,
    /// in met2 tracks
    pub width: usize,
    /// rows it passes, counted from its edge
    pub rows: usize,
    pub line: usize,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Floorplan {
    pub file: String,
    pub top: String,
    /// met2 tracks beside and met3 tracks above and below the cells
    pub margin: usize,
    pub mirrored: Vec<(String, String, usize)>,
    /// nets whose sense switch reaches a resistor array's sense tap on a wire of its own
    pub kelvin: Vec<Kelvin>,
    /// nets drawn three tracks wide wherever the tracks beside them are free, with the line
    pub wide: Vec<(String, usize)>,
    pub rows: Vec<Row>,
    pub ports: Vec<Port>,
    pub straps: Vec<Strap>,
}

struct Reader<'a> {
    file: String,
    text: &'a str,
}

impl Reader<'_> {
    fn line(&self, offset: usize) -> usize {
        self.text[..offset.min(self.text.len())].matches('\n').count() + 1
    }

    fn fail(&self, offset: usize, key: &str, message: impl Into<String>) -> InputError {
        InputError { file: self.file.clone(), line: self.line(offset), key: key.to_string(), message: message.into() }
    }

    fn only(&self, table: &DeTable, path: &str, known: &[&str]) -> Result<(), InputError> {
        for (key, _) in table.iter() {
            if !known.contains(&key.get_ref().as_ref()) {
                let name = join(path, key.get_ref());
                return Err(self.fail(key.span().start, &name, format!("unknown key; expected one of {}", known.join(", "))));
            }
        }
        Ok(())
    }

    fn string(&self, table: &DeTable, at: usize, path: &str, key: &str) -> Result<(String, usize), InputError> {
        let name = join(path, key);
        let value = table.get(key).ok_or_else(|| self.fail(at, &name, "missing"))?;
        match value.get_ref() {
            DeValue::String(text) => Ok((text.to_string(), value.span().start)),
            _ => Err(self.fail(value.span().start, &name, "expected a string")),
        }
    }

    fn integer(&self, table: &DeTable, at: usize, path: &str, key: &str, default: Option<i64>) -> Result<i64, InputError> {
        let name = join(path, key);
        let Some(value) = table.get(key) else {
            return default.ok_or_else(|| self.fail(at, &name, "missing"));
        };
        match value.get_ref() {
            DeValue::Integer(i) => i
                .as_str()
                .replace('_', "")
                .parse::<i64>()
                .map_err(|_| self.fail(value.span().start, &name, "expected a whole number of tracks")),
            _ => Err(self.fail(value.span().start, &name, "expected a whole number of tracks")),
        }
    }

    fn count(&self, table: &DeTable, at: usize, path: &str, key: &str, default: Option<i64>) -> Result<usize, InputError> {
        let value = self.integer(table, at, path, key, default)?;
        let offset = table.get(key).map_or(at, |v| v.span().start);
        usize::try_from(value).map_err(|_| self.fail(offset, &join(path, key), format!("expected 0 or more tracks, found {value}")))
    }

    fn edge(&self, table: &DeTable, at: usize, path: &str) -> Result<Edge, InputError> {
        let (name, offset) = self.string(table, at, path, "edge")?;
        match name.as_str() {
            "bottom" => Ok(Edge::Bottom),
            "top" => Ok(Edge::Top),
            other => Err(self.fail(offset, &join(path, "edge"), format!("unknown edge '{other}'; expected bottom or top"))),
        }
    }

    fn tables<'t, 'a>(&self, table: &'t DeTable<'a>, key: &str) -> Result<Vec<(&'t DeTable<'a>, usize)>, InputError> {
        let Some(value) = table.get(key) else { return Ok(Vec::new()) };
        let DeValue::Array(items) = value.get_ref() else {
            return Err(self.fail(value.span().start, key, format!("expected [[{key}]] tables")));
        };
        let mut list = Vec::new();
        for (i, item) in items.iter().enumerate() {
            match item.get_ref() {
                DeValue::Table(entry) => list.push((entry, item.span().start)),
                _ => return Err(self.fail(item.span().start, &format!("{key}[{i}]"), "expected a table")),
            }
        }
        Ok(list)
    }
}

fn join(path: &str, key: &str) -> String {
    if path.is_empty() {
        key.to_string()
    } else {
        format!("{path}.{key}")
    }
}

impl Floorplan {
    pub fn parse(file: &str, text: &str) -> Result<Floorplan, InputError> {
        let reader = Reader { file: file.to_string(), text };
        let root = DeTable::parse(text).map_err(|err| {
            let offset = err.span().map(|s| s.start).unwrap_or(0);
            reader.fail(offset, "-", format!("not valid TOML: {}", err.message().trim()))
        })?;
        let table = root.get_ref();
        reader.only(table, "", &["top", "margin", "mirrored", "kelvin", "wide", "row", "port", "strap"])?;

        let (top, _) = reader.string(table, 0, "", "top")?;
        let margin = reader.count(table, 0, "", "margin", Some(4))?;

        let mut mirrored = Vec::new();
        if let Some(value) = table.get("mirrored") {
            let bad = || reader.fail(value.span().start, "mirrored", "expected an array of net pairs such as [\"pa\", \"pb\"]");
            let DeValue::Array(items) = value.get_ref() else { return Err(bad()) };
            for item in items.iter() {
                let DeValue::Array(pair) = item.get_ref() else { return Err(bad()) };
                let names: Vec<String> = pair
                    .iter()
                    .filter_map(|v| match v.get_ref() {
                        DeValue::String(s) => Some(s.to_string()),
                        _ => None,
                    })
                    .collect();
                if names.len() != 2 || pair.len() != 2 || names[0] == names[1] {
                    return Err(reader.fail(item.span().start, "mirrored", "expected two different net names"));
                }
                mirrored.push((names[0].clone(), names[1].clone(), reader.line(item.span().start)));
            }
        }

        let mut kelvin = Vec::new();
        if let Some(value) = table.get("kelvin") {
            let bad = |at: usize| reader.fail(at, "kelvin", "expected entries of a net, its array instance and its sense instance, such as [\"r1a_g1\", \"xr1\", \"xssa_g1\"]");
            let DeValue::Array(items) = value.get_ref() else { return Err(bad(value.span().start)) };
            for item in items.iter() {
                let DeValue::Array(entry) = item.get_ref() else { return Err(bad(item.span().start)) };
                let names: Vec<String> = entry
                    .iter()
                    .filter_map(|v| match v.get_ref() {
                        DeValue::String(s) => Some(s.to_string()),
                        _ => None,
                    })
                    .collect();
                if names.len() != 3 || entry.len() != 3 {
                    return Err(bad(item.span().start));
                }
                kelvin.push(Kelvin { net: names[0].clone(), array: names[1].clone(), sense: names[2].clone(), line: reader.line(item.span().start) });
            }
        }

        let mut wide = Vec::new();
        if let Some(value) = table.get("wide") {
            let bad = |at: usize| reader.fail(at, "wide", "expected an array of net names");
            let DeValue::Array(items) = value.get_ref() else { return Err(bad(value.span().start)) };
            for item in items.iter() {
                match item.get_ref() {
                    DeValue::String(name) => wide.push((name.to_string(), reader.line(item.span().start))),
                    _ => return Err(bad(item.span().start)),
                }
            }
        }

        let mut rows = Vec::new();
        for (i, (entry, at)) in reader.tables(table, "row")?.into_iter().enumerate() {
            let path = format!("row[{i}]");
            reader.only(entry, &path, &["gap", "centre", "cells"])?;
            let gap = reader.count(entry, at, &path, "gap", Some(0))?;
            let centre = match entry.get("centre") {
                None => None,
                Some(_) => Some(reader.string(entry, at, &path, "centre")?),
            };
            let cells_key = join(&path, "cells");
            let value = entry.get("cells").ok_or_else(|| reader.fail(at, &cells_key, "missing"))?;
            let DeValue::Array(items) = value.get_ref() else {
                return Err(reader.fail(value.span().start, &cells_key, "expected an array of cells"));
            };
            let mut cells = Vec::new();
            for (n, item) in items.iter().enumerate() {
                let cell_path = format!("{cells_key}[{n}]");
                let offset = item.span().start;
                let DeValue::Table(cell) = item.get_ref() else {
                    return Err(reader.fail(offset, &cell_path, "expected a table such as { instance = \"xr1\" }"));
                };
                reader.only(cell, &cell_path, &["instance", "orient", "space"])?;
                let (instance, _) = reader.string(cell, offset, &cell_path, "instance")?;
                let orient = match cell.get("orient") {
                    None => Orient::N,
                    Some(_) => {
                        let (name, at) = reader.string(cell, offset, &cell_path, "orient")?;
                        Orient::from_name(&name).ok_or_else(|| {
                            reader.fail(at, &join(&cell_path, "orient"), format!("unknown orientation '{name}'; expected N, MX, MY or R180"))
                        })?
                    }
                };
                let space = reader.count(cell, offset, &cell_path, "space", Some(0))?;
                cells.push(Placement { instance, orient, space, line: reader.line(offset) });
            }
            if cells.is_empty() {
                return Err(reader.fail(value.span().start, &cells_key, "a row needs at least one cell"));
            }
            if let Some((name, offset)) = &centre {
                if !cells.iter().any(|c| &c.instance == name) {
                    return Err(reader.fail(*offset, &join(&path, "centre"), format!("'{name}' is not a cell of this row")));
                }
            }
            rows.push(Row { gap, centre: centre.map(|(name, _)| name), cells, line: reader.line(at) });
        }
        if rows.is_empty() {
            return Err(reader.fail(0, "row", "no rows; a floorplan lists its cells in [[row]] tables"));
        }

        let mut ports = Vec::new();
        for (i, (entry, at)) in reader.tables(table, "port")?.into_iter().enumerate() {
            let path = format!("port[{i}]");
            reader.only(entry, &path, &["net", "edge", "track"])?;
            let (net, _) = reader.string(entry, at, &path, "net")?;
            let edge = reader.edge(entry, at, &path)?;
            let track = reader.integer(entry, at, &path, "track", None)?;
            ports.push(Port { net, edge, track, line: reader.line(at) });
        }

        let mut straps: Vec<Strap> = Vec::new();
        for (i, (entry, at)) in reader.tables(table, "strap")?.into_iter().enumerate() {
            let path = format!("strap[{i}]");
            reader.only(entry, &path, &["net", "edge", "track", "width", "rows"])?;
            let (net, net_at) = reader.string(entry, at, &path, "net")?;
            let edge = reader.edge(entry, at, &path)?;
            if straps.iter().any(|s| s.net == net) {
                return Err(reader.fail(net_at, &join(&path, "net"), format!("a second strap for '{net}'; one strap is the net's port")));
            }
            let track = reader.integer(entry, at, &path, "track", None)?;
            let width = reader.count(entry, at, &path, "width", None)?;
            // m5.1 asks 1.6 um
            if (width as i64) * 460 < 1600 {
                let offset = entry.get("width").map_or(at, |v| v.span().start);
                return Err(reader.fail(offset, &join(&path, "width"), format!("{width} tracks are under met5's width of 1.6 um; at least 4")));
            }
            let rows_passed = reader.count(entry, at, &path, "rows", None)?;
            if rows_passed == 0 || rows_passed > rows.len() {
                let offset = entry.get("rows").map_or(at, |v| v.span().start);
                return Err(reader.fail(offset, &join(&path, "rows"), format!("expected 1 to {} rows, found {rows_passed}", rows.len())));
            }
            straps.push(Strap { net, edge, track, width, rows: rows_passed, line: reader.line(at) });
        }

        // each instance is placed once
        let mut seen: Vec<&str> = Vec::new();
        for (r, row) in rows.iter().enumerate() {
            for (c, cell) in row.cells.iter().enumerate() {
                if seen.contains(&cell.instance.as_str()) {
                    return Err(InputError {
                        file: file.to_string(),
                        line: cell.line,
                        key: format!("row[{r}].cells[{c}].instance"),
                        message: format!("instance '{}' is placed twice", cell.instance),
                    });
                }
                seen.push(&cell.instance);
            }
        }
        Ok(Floorplan { file: file.to_string(), top, margin, mirrored, kelvin, wide, rows, ports, straps })
    }

    pub fn load(path: &Path) -> Result<Floorplan, InputError> {
        let file = path.to_string_lossy().to_string();
        let text = std::fs::read_to_string(path)
            .map_err(|err| InputError { file: file.clone(), line: 0, key: String::new(), message: format!("cannot read the file: {err}") })?;
        Floorplan::parse(&file, &text)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = r#"top = "amp"
margin = 3
mirrored = [["pa", "pb"]]

[[row]]
gap = 2
cells = [
  { instance = "xa" },
  { instance = "xb", orient = "MY", space = 4 },
]

[[port]]
net = "vinp"
edge = "bottom"
track = -6

[[strap]]
net = "vdd"
edge = "top"
track = 0
width = 8
rows = 1
"#;

    #[test]
    fn reads_rows_ports_and_pairs() {
        let plan = Floorplan::parse("f.toml", GOOD).unwrap();
        assert_eq!(plan.margin, 3);
        assert_eq!(plan.rows[0].cells[1], Placement { instance: "xb".into(), orient: Orient::MY, space: 4, line: 9 });
        assert_eq!(plan.ports[0].track, -6);
        assert_eq!(plan.straps, vec![Strap { net: "vdd".into(), edge: Edge::Top, track: 0, width: 8, rows: 1, line: 17 }]);
        assert_eq!(plan.mirrored, vec![("pa".to_string(), "pb".to_string(), 3)]);
        assert_eq!(plan.rows[0].centre, None);
        let centred = Floorplan::parse("f.toml", &GOOD.replace("gap = 2", "gap = 2\ncentre = \"xb\"")).unwrap();
        assert_eq!(centred.rows[0].centre.as_deref(), Some("xb"));
    }

    fn error(text: &str) -> InputError {
        Floorplan::parse("f.toml", text).unwrap_err()
    }

    #[test]
    fn faults_name_the_line_and_key() {
        let e = error(&GOOD.replace("\"MY\"", "\"R90\""));
        assert_eq!((e.line, e.key.as_str()), (9, "row[0].cells[1].orient"));
        let e = error(&GOOD.replace("space = 4", "space = -1"));
        assert_eq!((e.line, e.key.as_str()), (9, "row[0].cells[1].space"));
        let e = error(&GOOD.replace("{ instance = \"xb\"", "{ instance = \"xa\""));
        assert_eq!((e.line, e.key.as_str()), (9, "row[0].cells[1].instance"));
        let e = error(&GOOD.replace("edge = \"bottom\"", "edge = \"left\""));
        assert_eq!((e.line, e.key.as_str()), (14, "port[0].edge"));
        let e = error(&GOOD.replace("margin = 3", "margins = 3"));
        assert_eq!((e.line, e.key.as_str()), (2, "margins"));
        let e = error(&GOOD.replace("[\"pa\", \"pb\"]", "[\"pa\", \"pa\"]"));
        assert_eq!((e.line, e.key.as_str()), (3, "mirrored"));
        let e = error(&GOOD.replace("gap = 2", "gap = 2\ncentre = \"xc\""));
        assert_eq!((e.line, e.key.as_str()), (7, "row[0].centre"));
        let e = error(&GOOD.replace("width = 8", "width = 3"));
        assert_eq!((e.line, e.key.as_str()), (21, "strap[0].width"));
        let e = error(&GOOD.replace("rows = 1", "rows = 2"));
        assert_eq!((e.line, e.key.as_str()), (22, "strap[0].rows"));
        let e = error(&GOOD.replace("rows = 1", "rows = 0"));
        assert_eq!((e.line, e.key.as_str()), (22, "strap[0].rows"));
        let e = error(&GOOD.replace("edge = \"top\"", "edge = \"left\""));
        assert_eq!((e.line, e.key.as_str()), (19, "strap[0].edge"));
        let e = error(&format!("{GOOD}\n[[strap]]\nnet = \"vdd\"\nedge = \"bottom\"\ntrack = 20\nwidth = 8\nrows = 1\n"));
        assert_eq!((e.line, e.key.as_str()), (25, "strap[1].net"));
        let e = error(&GOOD.replace("track = 0\n", "track = 0\nlayer = \"met4\"\n"));
        assert_eq!((e.line, e.key.as_str()), (21, "strap[0].layer"));
        let e = error("top = \"amp\"\n");
        assert_eq!(e.key, "row");
        let e = error("top = \n");
        assert!(e.message.starts_with("not valid TOML"), "{e}");
    }
}
