//! Input quad: devices A and B, each in isolated p-well pockets of its own.

use crate::device::mos::Terminals;
use crate::geom::Nm;
use crate::netlist::{port_list, Device, Subckt};
use crate::tech::MosKind;

#[derive(Clone, Debug, PartialEq)]
pub struct QuadParams {
    pub name: String,
    /// Width of one finger.
    pub w: Nm,
    pub l: Nm,
    /// Fingers of each device.
    pub fingers: usize,
    /// Dummy fingers in each pocket.
    pub dummies: usize,
    pub a: Terminals,
    pub b: Terminals,
    /// Net of the n-well ring around the pockets.
    pub well_net: String,
    /// Net of the outer substrate ring.
    pub ring_net: String,
}

impl QuadParams {
    /// Port order: drains, gates, sources, then the well's and the ring's nets.
    pub fn ports(&self) -> Vec<String> {
        let nets = [&self.a.d, &self.b.d, &self.a.g, &self.b.g, &self.a.s, &self.b.s];
        port_list(nets, &[&self.well_net, &self.ring_net])
    }

    /// Each device's body is its pocket, tied to its source. The pocket junctions to the
    /// n-well are left out of the netlist.
    pub fn subckt(&self) -> Subckt {
        let mut devices = Vec::new();
        for (side, t) in [("a", &self.a), ("b", &self.b)] {
            let (w, l) = (self.w * self.fingers as Nm, self.l);
            devices.push(Device::mos(&format!("x{side}"), MosKind::Nfet, [&t.d, &t.g, &t.s, &t.s], w, l, self.fingers));
        }
        if self.dummies > 0 {
            for (side, t) in [("a", &self.a), ("b", &self.b)] {
                let s = t.s.as_str();
                let w = self.w * self.dummies as Nm;
                devices.push(Device::mos(&format!("xdummy_{side}"), MosKind::Nfet, [s, s, s, s], w, self.l, self.dummies));
            }
        }
        Subckt { name: self.name.clone(), ports: self.ports(), devices }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::Size;

    fn input_quad() -> QuadParams {
        QuadParams {
            name: "quad".into(),
            w: 4000,
            l: 500,
            fingers: 4,
            dummies: 2,
            a: Terminals { d: "da".into(), g: "inp".into(), s: "sa".into() },
            b: Terminals { d: "db".into(), g: "inn".into(), s: "sb".into() },
            well_net: "vdd".into(),
            ring_net: "vss".into(),
        }
    }

    #[test]
    fn every_device_sits_on_its_own_source() {
        let subckt = input_quad().subckt();
        assert_eq!(subckt.ports, vec!["da", "db", "inp", "inn", "sa", "sb", "vdd", "vss"]);
        let lines: Vec<(&str, Vec<&str>, &Size)> =
            subckt.devices.iter().map(|d| (d.name.as_str(), d.nodes.iter().map(String::as_str).collect(), &d.size)).collect();
        let fingers = Size::Mos { w: 16_000, l: 500, nf: 4 };
        let dummies = Size::Mos { w: 8000, l: 500, nf: 2 };
        assert_eq!(
            lines,
            vec![
                ("xa", vec!["da", "inp", "sa", "sa"], &fingers),
                ("xb", vec!["db", "inn", "sb", "sb"], &fingers),
                ("xdummy_a", vec!["sa", "sa", "sa", "sa"], &dummies),
                ("xdummy_b", vec!["sb", "sb", "sb", "sb"], &dummies),
            ]
        );
        assert!(subckt.devices.iter().all(|d| d.model == "sky130_fd_pr__nfet_01v8"));
    }

    #[test]
    fn no_dummy_devices_without_dummies() {
        let quad = QuadParams { dummies: 0, ..input_quad() };
        let names: Vec<String> = quad.subckt().devices.into_iter().map(|d| d.name).collect();
        assert_eq!(names, vec!["xa", "xb"]);
    }

    #[test]
    fn shared_source_and_well_nets_appear_once() {
        let mut quad = input_quad();
        quad.b.s = "sa".into();
        quad.a.d = "vdd".into();
        assert_eq!(quad.ports(), vec!["db", "inp", "inn", "sa", "vdd", "vss"]);
    }
}
