//! Static CMOS inverter.

use crate::geom::Nm;
use crate::netlist::{Device, Subckt};
use crate::tech::MosKind;

#[derive(Clone, Debug, PartialEq)]
pub struct InverterParams {
    pub name: String,
    pub wn: Nm,
    pub wp: Nm,
    pub l: Nm,
}

impl InverterParams {
    pub fn ports(&self) -> Vec<String> {
        ["in", "out", "vdd", "vss"].iter().map(|p| p.to_string()).collect()
    }

    pub fn subckt(&self) -> Subckt {
        let devices = vec![
            Device::mos("xn", MosKind::Nfet, ["out", "in", "vss", "vss"], self.wn, self.l, 1),
            Device::mos("xp", MosKind::Pfet, ["out", "in", "vdd", "vdd"], self.wp, self.l, 1),
        ];
        Subckt { name: self.name.clone(), ports: self.ports(), devices }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::Size;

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
}
