//! Current mirror: matched groups of one unit device, sized by unit count.

use crate::device::mos::Terminals;
use crate::geom::Nm;
use crate::netlist::{port_list, Device, Subckt};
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
