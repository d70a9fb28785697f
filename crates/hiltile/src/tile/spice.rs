//! The hand-written schematic subset: .subckt, .ends and X instances of subcircuits.

use std::path::Path;

use crate::design::InputError;

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Instance {
    pub name: String,
    pub nodes: Vec<String>,
    pub cell: String,
    pub line: usize,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub instances: Vec<Instance>,
    pub line: usize,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Schematic {
    pub file: String,
    pub subckts: Vec<Subckt>,
}

/// One card with its continuation lines; each word keeps the line it stands on.
struct Card<'a> {
    words: Vec<(usize, &'a str)>,
}

impl Card<'_> {
    fn line(&self) -> usize {
        self.words[0].0
    }

    fn first(&self) -> &str {
        self.words[0].1
    }

    fn texts(&self) -> Vec<&str> {
        self.words.iter().map(|(_, word)| *word).collect()
    }
}

fn fail(file: &str, line: usize, key: &str, message: impl Into<String>) -> InputError {
    InputError {
        file: file.to_string(),
        line,
        key: key.to_string(),
        message: message.into(),
    }
}

fn cards<'a>(file: &str, text: &'a str) -> Result<Vec<Card<'a>>, InputError> {
    let mut cards: Vec<Card> = Vec::new();
    // a continuation joins only the line right before it
    let mut open = false;
    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let trimmed = raw.trim();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            open = false;
            continue;
        }

        if let Some(rest) = trimmed.strip_prefix('+') {
            let card = match cards.last_mut() {
                Some(card) if open => card,
                _ => return Err(fail(file, line, "+", "continuation line with no card before it")),
            };
            card.words.extend(rest.split_whitespace().map(|word| (line, word)));
            continue;
        }

        cards.push(Card { words: trimmed.split_whitespace().map(|word| (line, word)).collect() });
        open = true;
    }
    Ok(cards)
}

/// The `name=value` word of a card, if any.
fn parameter<'a>(words: &[(usize, &'a str)]) -> Option<(usize, &'a str)> {
    words.iter().copied().find(|(_, word)| word.contains('='))
}

impl Schematic {
    /// Reads a schematic text; `file` names it in messages.
    pub fn parse(file: &str, text: &str) -> Result<Schematic, InputError> {
        let mut subckts: Vec<Subckt> = Vec::new();
        let mut open: Option<Subckt> = None;

        for card in cards(file, text)? {
            let line = card.line();
            let first = card.first();
            let words = card.texts();
            match first.to_ascii_lowercase().as_str() {
                ".subckt" => {
                    let Some(&name) = words.get(1) else {
                        return Err(fail(file, line, first, ".subckt without a name"));
                    };
                    if let Some(outer) = &open {
                        let message = format!("inside .subckt '{}' of line {}; subcircuits do not nest", outer.name, outer.line);
                        return Err(fail(file, line, name, message));
                    }
                    if let Some(earlier) = subckts.iter().find(|s| s.name == name) {
                        return Err(fail(file, line, name, format!("subcircuit already defined on line {}", earlier.line)));
                    }
                    if let Some((at, word)) = parameter(&card.words[2..]) {
                        return Err(fail(file, at, name, format!("parameter '{word}'; a .subckt takes only ports")));
                    }

                    let mut ports: Vec<String> = Vec::new();
                    for &port in &words[2..] {
                        if ports.iter().any(|p| p == port) {
                            return Err(fail(file, line, name, format!("port '{port}' listed twice")));
                        }
                        ports.push(port.to_string());
                    }
                    open = Some(Subckt { name: name.to_string(), ports, instances: Vec::new(), line });
                }

                ".ends" => {
                    let Some(subckt) = open.take() else {
                        let key = words.get(1).copied().unwrap_or(first);
                        return Err(fail(file, line, key, ".ends without a .subckt before it"));
                    };
                    match &words[1..] {
                        [] => {}
                        [name] if *name == subckt.name => {}
                        [name] => {
                            let message = format!(".ends names '{name}' but closes .subckt '{}' of line {}", subckt.name, subckt.line);
                            return Err(fail(file, line, &subckt.name, message));
                        }
                        _ => return Err(fail(file, line, &subckt.name, ".ends takes at most the subcircuit name")),
                    }
                    subckts.push(subckt);
                }

                name if name.starts_with('x') => {
                    let instance = instance(file, &card)?;
                    let Some(subckt) = open.as_mut() else {
                        return Err(fail(file, line, &instance.name, "instance outside any .subckt"));
                    };
                    if let Some(earlier) = subckt.instances.iter().find(|i| i.name == instance.name) {
                        let message = format!("instance already in .subckt '{}' on line {}", subckt.name, earlier.line);
                        return Err(fail(file, line, &instance.name, message));
                    }
                    subckt.instances.push(instance);
                }

                name if name.starts_with('.') => {
                    return Err(fail(file, line, first, "control card not read; only .subckt and .ends are"));
                }

                _ => {
                    return Err(fail(file, line, first, "device card not read; only X instances of subcircuits are"));
                }
            }
        }

        if let Some(subckt) = open {
            return Err(fail(file, subckt.line, &subckt.name, "no .ends before the end of the file"));
        }
        Ok(Schematic { file: file.to_string(), subckts })
    }

    /// Reads the schematic at `path`.
    pub fn load(path: &Path) -> Result<Schematic, InputError> {
        let file = path.to_string_lossy().to_string();
        match std::fs::read_to_string(path) {
            Ok(text) => Schematic::parse(&file, &text),
            Err(err) => Err(fail(&file, 0, "", format!("cannot read the file: {err}"))),
        }
    }

    pub fn subckt(&self, name: &str) -> Option<&Subckt> {
        self.subckts.iter().find(|s| s.name == name)
    }
}

fn instance(file: &str, card: &Card) -> Result<Instance, InputError> {
    let name = card.first();
    if let Some((at, word)) = parameter(&card.words) {
        return Err(fail(file, at, name, format!("parameter '{word}'; an instance takes only nodes and a subcircuit name")));
    }

    let words = card.texts();
    match words.len() {
        1 => Err(fail(file, card.line(), name, "no nodes and no subcircuit name")),
        2 => Err(fail(file, card.line(), name, format!("no nodes before the subcircuit name '{}'", words[1]))),
        count => Ok(Instance {
            name: name.to_string(),
            nodes: words[1..count - 1].iter().map(|node| node.to_string()).collect(),
            cell: words[count - 1].to_string(),
            line: card.line(),
        }),
    }
}

impl Subckt {
    /// Every net of the subckt (ports and inner nets) with the (instance index, position) of
    /// each node on it, in order of first appearance.
    pub fn nets(&self) -> Vec<(String, Vec<(usize, usize)>)> {
        let mut nets: Vec<(String, Vec<(usize, usize)>)> = self.ports.iter().map(|port| (port.clone(), Vec::new())).collect();
        for (index, instance) in self.instances.iter().enumerate() {
            for (position, node) in instance.nodes.iter().enumerate() {
                match nets.iter_mut().find(|(net, _)| net == node) {
                    Some((_, pins)) => pins.push((index, position)),
                    None => nets.push((node.clone(), vec![(index, position)])),
                }
            }
        }
        nets
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Line and key of the error a text gives.
    fn error(text: &str) -> (usize, String) {
        let err = Schematic::parse("t.spice", text).unwrap_err();
        (err.line, err.key)
    }

    fn at(line: usize, key: &str) -> (usize, String) {
        (line, key.to_string())
    }

    #[test]
    fn reads_the_amplifier() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../design/iamp/iamp.spice");
        let schematic = Schematic::load(&path).unwrap();
        assert_eq!(schematic.subckts.len(), 1);
        let iamp = schematic.subckt("iamp").unwrap();
        assert_eq!((iamp.ports.len(), iamp.instances.len()), (13, 56));
        assert_eq!(iamp.instances[0].name, "xinquad");
        assert_eq!(iamp.instances[0].cell, "iamp_inquad");
        assert_eq!(iamp.instances[0].nodes, ["pa", "pb", "vinp", "vinn", "xsa", "xsb", "vdd", "vss"]);
    }

    #[test]
    fn joins_continuation_lines() {
        let text = ".subckt Top a\n+ b\nXone a\n+ b\n+ Cell\n.ends\n";
        let top = &Schematic::parse("t.spice", text).unwrap().subckts[0];
        assert_eq!(top.ports, ["a", "b"]);
        assert_eq!(top.instances[0].name, "Xone");
        assert_eq!(top.instances[0].nodes, ["a", "b"]);
        assert_eq!((top.instances[0].cell.as_str(), top.instances[0].line), ("Cell", 3));
    }

    #[test]
    fn skips_comments_and_blank_lines() {
        let text = "* top\n\n.subckt top a\n  * inner\nx1 a cell\n\n.ends top\n";
        let top = &Schematic::parse("t.spice", text).unwrap().subckts[0];
        assert_eq!((top.line, top.instances[0].line), (3, 5));
    }

    #[test]
    fn lists_nets_in_order() {
        let text = ".subckt top a b unused\nx1 a n1 inv\nx2 n1 b inv\nx3 n2 a inv\n.ends\n";
        let top = &Schematic::parse("t.spice", text).unwrap().subckts[0];
        let nets = top.nets();
        let names: Vec<&str> = nets.iter().map(|(net, _)| net.as_str()).collect();
        assert_eq!(names, ["a", "b", "unused", "n1", "n2"]);
        assert_eq!(nets[0].1, [(0, 0), (2, 1)]);
        assert_eq!(nets[3].1, [(0, 1), (1, 0)]);
        assert!(nets[2].1.is_empty());
    }

    #[test]
    fn rejects_an_unreadable_file() {
        let err = Schematic::load(Path::new("/nonexistent/iamp.spice")).unwrap_err();
        assert_eq!(err.line, 0);
    }

    #[test]
    fn rejects_stray_continuations() {
        assert_eq!(error("+ a\n"), at(1, "+"));
        assert_eq!(error(".subckt top a\n* ports\n+ b\n.ends\n"), at(3, "+"));
    }

    #[test]
    fn rejects_device_cards() {
        assert_eq!(error(".subckt top a\nM1 a a a a nfet\n.ends\n"), at(2, "M1"));
        assert_eq!(error(".subckt top a\nR1 a b 1k\n.ends\n"), at(2, "R1"));
        assert_eq!(error(".subckt top a\nC1 a b 1p\n.ends\n"), at(2, "C1"));
    }

    #[test]
    fn rejects_control_cards() {
        assert_eq!(error(".include cells.spice\n"), at(1, ".include"));
        assert_eq!(error(".param w=1\n"), at(1, ".param"));
    }

    #[test]
    fn rejects_instance_parameters() {
        assert_eq!(error(".subckt top a\nx1 a cell\n+ m=2\n.ends\n"), at(3, "x1"));
    }

    #[test]
    fn rejects_an_instance_outside_a_subckt() {
        assert_eq!(error("x1 a cell\n"), at(1, "x1"));
    }

    #[test]
    fn rejects_a_nested_subckt() {
        assert_eq!(error(".subckt top a\n.subckt inner b\n.ends\n.ends\n"), at(2, "inner"));
    }

    #[test]
    fn rejects_a_missing_ends() {
        assert_eq!(error("\n.subckt top a\nx1 a cell\n"), at(2, "top"));
    }

    #[test]
    fn rejects_a_mismatched_ends() {
        assert_eq!(error(".subckt top a\nx1 a cell\n.ends other\n"), at(3, "top"));
    }

    #[test]
    fn rejects_an_instance_without_nodes() {
        assert_eq!(error(".subckt top a\nx1 cell\n.ends\n"), at(2, "x1"));
    }

    #[test]
    fn rejects_a_repeated_instance() {
        assert_eq!(error(".subckt top a\nx1 a cell\nx1 a cell\n.ends\n"), at(3, "x1"));
    }

    #[test]
    fn rejects_a_repeated_port() {
        assert_eq!(error(".subckt top a b a\n.ends\n"), at(1, "top"));
    }

    #[test]
    fn rejects_an_unnamed_subckt() {
        assert_eq!(error("* top\n.subckt\n.ends\n"), at(2, ".subckt"));
    }
}
