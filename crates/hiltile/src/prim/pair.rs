//! Common-centroid pair: finger groups A and B with dummies, inside a guard ring.

use crate::cell::Cell;
use crate::device::mos::{FingerPlace, Terminals};
use crate::geom::Nm;
use crate::netlist::{Device, Subckt};
pub use crate::prim::matched::PatternError;
use crate::prim::matched::{check_grid, Group, MatchedSet};
use crate::tech::*;

#[derive(Clone, Debug, PartialEq)]
pub struct PairParams {
    pub name: String,
    pub kind: MosKind,
    /// Width of one finger.
    pub w: Nm,
    pub l: Nm,
    /// Fingers of each group.
    pub fingers: usize,
    pub pattern: Vec<String>,
    /// Net of the guard ring, the body and the dummies.
    pub ring_net: String,
    pub a: Terminals,
    pub b: Terminals,
}

/// Checks a pair's pattern grid: A and B with `fingers` each, as any matched set.
pub fn check_pattern(pattern: &[String], fingers: usize) -> Result<Vec<Vec<char>>, PatternError> {
    check_grid(pattern, &[('A', fingers), ('B', fingers)], "fingers")
}

fn push_unique(list: &mut Vec<String>, name: &str) {
    if !list.iter().any(|n| n == name) {
        list.push(name.to_string());
    }
}

impl PairParams {
    /// Port order: drains, gates, sources, then the ring's net.
    pub fn ports(&self) -> Vec<String> {
        let mut ports = Vec::new();
        for name in [&self.a.d, &self.b.d, &self.a.g, &self.b.g, &self.a.s, &self.b.s] {
            if *name != self.ring_net {
                push_unique(&mut ports, name);
            }
        }
        ports.push(self.ring_net.clone());
        ports
    }

    pub fn subckt(&self) -> Subckt {
        let body = &self.ring_net;
        let dummies = self.pattern.iter().map(|row| row.matches('D').count()).sum::<usize>();
        let device = |name: &str, t: &Terminals, count: usize| {
            Device::mos(name, self.kind, [&t.d, &t.g, &t.s, body], self.w * count as Nm, self.l, count)
        };
        let tie = Terminals { d: body.clone(), g: body.clone(), s: body.clone() };
        Subckt {
            name: self.name.clone(),
            ports: self.ports(),
            devices: vec![
                device("xa", &self.a, self.fingers),
                device("xb", &self.b, self.fingers),
                device("xdummy", &tie, dummies),
            ],
        }
    }

    /// The same pair as a matched set of groups A and B.
    pub fn set(&self) -> MatchedSet {
        MatchedSet {
            name: self.name.clone(),
            kind: self.kind,
            w: self.w,
            l: self.l,
            pattern: self.pattern.clone(),
            ring_net: self.ring_net.clone(),
            groups: vec![
                Group { letter: 'A', count: self.fingers, nets: self.a.clone() },
                Group { letter: 'B', count: self.fingers, nets: self.b.clone() },
            ],
            ports: self.ports(),
            word: "fingers",
        }
    }

    pub fn draw(&self) -> Result<Cell, PatternError> {
        self.layout().map(|(cell, _)| cell)
    }

    /// The cell and every finger with its gate where it is drawn in the cell.
    pub fn layout(&self) -> Result<(Cell, Vec<FingerPlace>), PatternError> {
        self.set().layout()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn terminals(d: &str, g: &str, s: &str) -> Terminals {
        Terminals { d: d.into(), g: g.into(), s: s.into() }
    }

    pub fn cmfb_pair() -> PairParams {
        PairParams {
            name: "pair".into(),
            kind: MosKind::Nfet,
            w: 2000,
            l: 1000,
            fingers: 4,
            pattern: vec!["DABBAD".into(), "DBAABD".into()],
            ring_net: "vss".into(),
            a: terminals("da", "ga", "s"),
            b: terminals("db", "gb", "s"),
        }
    }

    fn rows(list: &[&str]) -> Vec<String> {
        list.iter().map(|s| s.to_string()).collect()
    }

    #[test]
    fn accepts_common_centroid() {
        assert!(check_pattern(&rows(&["DABBAD", "DBAABD"]), 4).is_ok());
        // a whole row's swap keeps both centroids
        assert!(check_pattern(&rows(&["DBAABD", "DBAABD"]), 4).is_ok());
        assert!(check_pattern(&rows(&["DABBAD"]), 2).is_ok());
    }

    #[test]
    fn refuses_moved_centroid() {
        let err = check_pattern(&rows(&["DBABAD", "DBAABD"]), 4).unwrap_err();
        assert!(matches!(err, PatternError::NotCentroid { .. }), "{err}");
        assert!(err.to_string().contains("not common-centroid"));
        // centred in x but not in y
        let err = check_pattern(&rows(&["DAAD", "DBBD"]), 2).unwrap_err();
        assert!(matches!(err, PatternError::NotCentroid { .. }), "{err}");
    }

    #[test]
    fn single_units_never_share_a_centroid() {
        // one A and one B in any two inner places of one row or of two rows
        for grid in [vec!["DxxxxD"], vec!["DxxxD", "DxxxD"]] {
            let places: Vec<(usize, usize)> = grid
                .iter()
                .enumerate()
                .flat_map(|(r, row)| (1..row.len() - 1).map(move |c| (r, c)))
                .collect();
            for &a in &places {
                for &b in places.iter().filter(|&&b| b != a) {
                    let mut cells: Vec<Vec<char>> = grid.iter().map(|row| row.replace('x', "D").chars().collect()).collect();
                    cells[a.0][a.1] = 'A';
                    cells[b.0][b.1] = 'B';
                    let rows: Vec<String> = cells.iter().map(|row| row.iter().collect()).collect();
                    let err = check_pattern(&rows, 1).unwrap_err();
                    assert!(matches!(err, PatternError::NotCentroid { .. }), "{rows:?}: {err}");
                }
            }
        }
    }

    #[test]
    fn refuses_malformed_grids() {
        assert_eq!(check_pattern(&[], 4), Err(PatternError::Empty));
        assert!(matches!(check_pattern(&rows(&["DABBAD", "DBAAD"]), 4), Err(PatternError::Ragged { .. })));
        assert!(matches!(check_pattern(&rows(&["DABCAD"]), 2), Err(PatternError::Letter { letter: 'C', .. })));
        assert!(matches!(check_pattern(&rows(&["ABBA"]), 2), Err(PatternError::NoEndDummy { .. })));
        assert!(matches!(check_pattern(&rows(&["DABBAD"]), 4), Err(PatternError::Count { .. })));
    }

    #[test]
    fn pins_on_the_met2_pitch_at_the_edges() {
        let cell = cmfb_pair().draw().unwrap();
        let bbox = cell.bbox().unwrap();
        assert_eq!((bbox.x0, bbox.y0), (0, 0));
        assert_eq!(cell.ports(), vec!["da", "db", "ga", "gb", "s", "vss"]);
        for pin in &cell.pins {
            assert_eq!(pin.layer, Layer::Met2);
            assert_eq!(pin.rect.centre().x % MET2_PITCH, 0, "{} off the pitch", pin.name);
            assert!(pin.rect.y0 == bbox.y0 || pin.rect.y1 == bbox.y1, "{} not at an edge", pin.name);
        }
    }

    #[test]
    fn everything_on_the_manufacturing_grid() {
        let cell = cmfb_pair().draw().unwrap();
        for shape in &cell.shapes {
            assert!(shape.rect.on_grid(crate::geom::GRID), "{:?} {}", shape.layer, shape.rect);
        }
    }

    #[test]
    fn binned_sizes_draw_on_the_grid() {
        let patterns: [&[&str]; 3] = [&["DABBAD"], &["DABBAD", "DBAABD"], &["DABBAABBAD"]];
        for kind in [MosKind::Nfet, MosKind::Pfet] {
            for pattern in patterns {
                for (w, l) in [(420, 150), (425, 155), (3820, 1155), (5780, 3485), (6325, 3465), (1000, 20_195), (1000, 20_200)] {
                    let rows = rows(pattern);
                    let fingers = rows.iter().map(|r| r.matches('A').count()).sum();
                    let pair = PairParams { kind, w, l, fingers, pattern: rows, ..cmfb_pair() };
                    let cell = pair.draw().unwrap();
                    for shape in &cell.shapes {
                        assert!(shape.rect.on_grid(crate::geom::GRID), "{kind:?} w {w} l {l}: {:?} {}", shape.layer, shape.rect);
                    }
                }
            }
        }
    }

    #[test]
    fn drawn_gates_share_one_centroid() {
        let (cell, fingers) = cmfb_pair().layout().unwrap();
        let mut sums = [(0, 0, 0); 2];
        for finger in &fingers {
            let g = match finger.group {
                Some('A') => 0,
                Some('B') => 1,
                _ => continue,
            };
            // every gate lies over drawn diffusion
            assert!(cell.shapes_on(Layer::Diff).any(|d| d.contains(&finger.gate)));
            let centre = finger.gate.centre();
            sums[g] = (sums[g].0 + centre.x, sums[g].1 + centre.y, sums[g].2 + 1);
        }
        assert_eq!(sums[0].2, 4);
        assert_eq!(sums[0], sums[1]);
    }
}
