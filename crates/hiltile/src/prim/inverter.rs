//! Static CMOS inverter.

use crate::cell::Cell;
use crate::device::mos::Terminals;
use crate::geom::Nm;
use crate::netlist::{Device, Subckt};
use crate::prim::guard_ring::Edge;
use crate::prim::switch::{fingers, Exit, Side, Stack, Stage};
use crate::tech::MosKind;

#[derive(Clone, Debug, PartialEq)]
pub struct InverterParams {
    pub name: String,
    pub wn: Nm,
    pub wp: Nm,
    pub l: Nm,
}

impl InverterParams {
    /// The drawn cell: the nfet in a p+ ring below the pfet in its n-well ring, in south
    /// and out north.
    pub fn draw(&self) -> Option<Result<Cell, String>> {
        let stage = |kind: MosKind, w: Nm, supply: &str| Stage {
            kind,
            w,
            l: self.l,
            nets: Terminals { d: "out".into(), g: "in".into(), s: supply.into() },
            body: supply.into(),
        };
        let stack = Stack {
            name: self.name.clone(),
            stages: vec![stage(MosKind::Nfet, self.wn, "vss"), stage(MosKind::Pfet, self.wp, "vdd")],
            exits: vec![Exit::new("in", Side::West, Edge::South), Exit::new("out", Side::East, Edge::North)],
            ports: self.ports(),
            pocket: None,
        };
        Some(stack.draw())
    }

    pub fn ports(&self) -> Vec<String> {
        ["in", "out", "vdd", "vss"].iter().map(|p| p.to_string()).collect()
    }

    pub fn subckt(&self) -> Subckt {
        let devices = vec![
            Device::mos("xn", MosKind::Nfet, ["out", "in", "vss", "vss"], self.wn, self.l, fingers(self.wn)),
            Device::mos("xp", MosKind::Pfet, ["out", "in", "vdd", "vdd"], self.wp, self.l, fingers(self.wp)),
        ];
        Subckt { name: self.name.clone(), ports: self.ports(), devices }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::Size;
    use crate::prim::switch::tests::{assert_pins_at_the_edges, drawn_devices};

    #[test]
    fn two_devices_between_the_rails() {
        let inverter = InverterParams { name: "inv".into(), wn: 1000, wp: 2000, l: 150 };
        let subckt = inverter.subckt();
        assert_eq!(subckt.ports, vec!["in", "out", "vdd", "vss"]);
        let xn = &subckt.devices[0];
        let xp = &subckt.devices[1];
        assert_eq!(subckt.devices.len(), 2);
        assert_eq!((xn.name.as_str(), xn.model.as_str()), ("xn", "sky130_fd_pr__nfet_01v8"));
        assert_eq!(xn.nodes, ["out", "in", "vss", "vss"]);
        assert_eq!(xn.size, Size::Mos { w: 1000, l: 150, nf: 1 });
        assert_eq!((xp.name.as_str(), xp.model.as_str()), ("xp", "sky130_fd_pr__pfet_01v8"));
        assert_eq!(xp.nodes, ["out", "in", "vdd", "vdd"]);
        assert_eq!(xp.size, Size::Mos { w: 2000, l: 150, nf: 1 });
    }

    #[test]
    fn drawn_devices_match_the_netlist() {
        for (wn, wp, l) in [(420, 840, 150), (1000, 2000, 150), (20_000, 40_000, 2005)] {
            let inverter = InverterParams { name: "inv".into(), wn, wp, l };
            let cell = inverter.draw().unwrap().unwrap();
            assert_eq!(drawn_devices(&cell), vec![(wn, fingers(wn)), (wp, fingers(wp))]);
            assert_pins_at_the_edges(&cell, &inverter.ports());
            let bbox = cell.bbox().unwrap();
            let pin = |net: &str| cell.pins.iter().find(|p| p.name == net).unwrap().rect;
            assert_eq!((pin("in").y0, pin("vss").y0), (bbox.y0, bbox.y0));
            assert_eq!((pin("out").y1, pin("vdd").y1), (bbox.y1, bbox.y1));
        }
    }
}
