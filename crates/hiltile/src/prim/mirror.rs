//! Current mirror: matched groups of one unit device, sized by unit count.

use crate::cell::Cell;
use crate::device::mos::{FingerPlace, Terminals};
use crate::geom::Nm;
use crate::netlist::{port_list, Device, Subckt};
use crate::prim::matched::{letter, Group, MatchedSet, PatternError};
use crate::tech::MosKind;

#[derive(Clone, Debug, PartialEq)]
pub struct MirrorGroup {
    pub name: String,
    pub units: usize,
    pub nets: Terminals,
}

#[derive(Clone, Debug, PartialEq)]
pub struct MirrorParams {
    pub name: String,
    pub kind: MosKind,
    /// Width of one unit finger.
    pub w: Nm,
    pub l: Nm,
    /// Net of the guard ring, the body and the dummies.
    pub ring_net: String,
    pub dummies: usize,
    pub groups: Vec<MirrorGroup>,
    /// Pattern grid of the layout, group k as letter k (A, B, ...); none for a netlist only.
    pub pattern: Option<Vec<String>>,
}

impl MirrorParams {
    /// Port order: each group's drain, gate and source as they first appear, then the
    /// ring's net.
    pub fn ports(&self) -> Vec<String> {
        let nets = self.groups.iter().flat_map(|g| [&g.nets.d, &g.nets.g, &g.nets.s]);
        port_list(nets, &[&self.ring_net])
    }

    pub fn subckt(&self) -> Subckt {
        let body = self.ring_net.as_str();
        let mut devices: Vec<Device> = self
            .groups
            .iter()
            .map(|group| {
                let t = &group.nets;
                let w = self.w * group.units as Nm;
                Device::mos(&format!("x{}", group.name), self.kind, [&t.d, &t.g, &t.s, body], w, self.l, group.units)
            })
            .collect();
        if self.dummies > 0 {
            let w = self.w * self.dummies as Nm;
            devices.push(Device::mos("xdummy", self.kind, [body; 4], w, self.l, self.dummies));
        }
        Subckt { name: self.name.clone(), ports: self.ports(), devices }
    }

    /// The mirror as a matched set, where it has a pattern.
    pub fn set(&self) -> Option<MatchedSet> {
        let pattern = self.pattern.as_ref()?;
        Some(MatchedSet {
            name: self.name.clone(),
            kind: self.kind,
            w: self.w,
            l: self.l,
            pattern: pattern.clone(),
            ring_net: self.ring_net.clone(),
            groups: self
                .groups
                .iter()
                .enumerate()
                .map(|(k, g)| Group { letter: letter(k), count: g.units, nets: g.nets.clone() })
                .collect(),
            ports: self.ports(),
            word: "units",
        })
    }

    pub fn layout(&self) -> Option<Result<(Cell, Vec<FingerPlace>), PatternError>> {
        self.set().map(|set| set.layout())
    }

    pub fn draw(&self) -> Option<Result<Cell, PatternError>> {
        self.layout().map(|drawn| drawn.map(|(cell, _)| cell))
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::Size;

    fn group(name: &str, units: usize, d: &str, g: &str, s: &str) -> MirrorGroup {
        MirrorGroup { name: name.into(), units, nets: Terminals { d: d.into(), g: g.into(), s: s.into() } }
    }

    fn tail_mirror() -> MirrorParams {
        MirrorParams {
            name: "mirror".into(),
            kind: MosKind::Pfet,
            w: 2000,
            l: 2000,
            ring_net: "vdd".into(),
            dummies: 4,
            groups: vec![group("ref", 1, "bias", "bias", "vdd"), group("tail", 4, "tail", "bias", "vdd"), group("out", 2, "out", "bias", "vdd")],
            pattern: None,
        }
    }

    #[test]
    fn one_device_per_group_in_units() {
        let subckt = tail_mirror().subckt();
        assert_eq!(subckt.ports, vec!["bias", "tail", "out", "vdd"]);
        let expected = [
            ("xref", ["bias", "bias", "vdd", "vdd"], 1),
            ("xtail", ["tail", "bias", "vdd", "vdd"], 4),
            ("xout", ["out", "bias", "vdd", "vdd"], 2),
            ("xdummy", ["vdd", "vdd", "vdd", "vdd"], 4),
        ];
        assert_eq!(subckt.devices.len(), expected.len());
        for (device, (name, nodes, units)) in subckt.devices.iter().zip(expected) {
            assert_eq!(device.name, name);
            assert_eq!(device.model, "sky130_fd_pr__pfet_01v8");
            assert_eq!(device.nodes, nodes);
            assert_eq!(device.size, Size::Mos { w: 2000 * units as Nm, l: 2000, nf: units });
        }
    }

    #[test]
    fn a_mirror_with_a_pattern_draws_one_centroid_for_every_group() {
        let mirror = MirrorParams {
            kind: MosKind::Nfet,
            ring_net: "vss".into(),
            dummies: 2,
            groups: vec![group("ref", 2, "ia", "ia", "vss"), group("out", 6, "ib", "ia", "vss"), group("copy", 6, "ic", "ia", "vss")],
            pattern: Some(vec!["DBCBACBCCBCABCBD".into()]),
            ..tail_mirror()
        };
        let (cell, fingers) = mirror.layout().unwrap().unwrap();
        assert_eq!(cell.ports(), mirror.ports());
        let mut sums = std::collections::BTreeMap::new();
        for finger in &fingers {
            if let Some(group) = finger.group {
                let entry = sums.entry(group).or_insert((0, 0, 0));
                let centre = finger.gate.centre();
                *entry = (entry.0 + centre.x, entry.1 + centre.y, entry.2 + 1);
            }
        }
        let centres: Vec<(Nm, Nm)> = sums.values().map(|(x, y, n)| (x / n, y / n)).collect();
        assert_eq!(sums.values().map(|s| s.2).collect::<Vec<_>>(), vec![2, 6, 6]);
        assert!(centres.iter().all(|c| (c.0 - centres[0].0).abs() <= 5 && c.1 == centres[0].1), "{centres:?}");
        let moved = MirrorParams { pattern: Some(vec!["DCBBACBCCBCABCBD".into()]), ..mirror };
        assert!(matches!(moved.layout(), Some(Err(PatternError::NotCentroid { .. }))));
    }

    #[test]
    fn nfet_mirror_without_dummies() {
        let mirror = MirrorParams {
            kind: MosKind::Nfet,
            ring_net: "vss".into(),
            dummies: 0,
            groups: vec![group("a", 1, "ia", "ia", "vss"), group("b", 3, "ib", "ia", "sb")],
            ..tail_mirror()
        };
        let subckt = mirror.subckt();
        assert_eq!(subckt.ports, vec!["ia", "ib", "sb", "vss"]);
        assert_eq!(subckt.devices.len(), 2);
        assert_eq!(subckt.devices[1].nodes, ["ib", "ia", "sb", "vss"]);
        assert_eq!(subckt.devices[1].model, "sky130_fd_pr__nfet_01v8");
    }
}
