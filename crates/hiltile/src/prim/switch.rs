//! Analog switch: one nfet, or an nfet and a pfet as a transmission gate.

use crate::geom::Nm;
use crate::netlist::{Device, Subckt};
use crate::tech::MosKind;

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum SwitchKind {
    Nfet,
    /// Transmission gate, with the pfet's width.
    Tgate { wp: Nm },
}

/// Where the nfet's body goes.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum SwitchBody {
    Vss,
    /// Terminal a, for a switch inside an isolated p-well.
    A,
}

#[derive(Clone, Debug, PartialEq)]
pub struct SwitchParams {
    pub name: String,
    pub kind: SwitchKind,
    pub l: Nm,
    pub wn: Nm,
    pub body: SwitchBody,
}

impl SwitchParams {
    /// The ports are fixed. vss stays the last port even where no device uses it, so every
    /// nfet switch has the same ports.
    pub fn ports(&self) -> Vec<String> {
        let ports: &[&str] = match self.kind {
            SwitchKind::Nfet => &["a", "b", "on", "vss"],
            SwitchKind::Tgate { .. } => &["a", "b", "on", "onb", "vdd", "vss"],
        };
        ports.iter().map(|p| p.to_string()).collect()
    }

    pub fn subckt(&self) -> Subckt {
        let body = match self.body {
            SwitchBody::Vss => "vss",
            SwitchBody::A => "a",
        };
        let mut devices = vec![Device::mos("xn", MosKind::Nfet, ["a", "on", "b", body], self.wn, self.l, 1)];
        if let SwitchKind::Tgate { wp } = self.kind {
            devices.push(Device::mos("xp", MosKind::Pfet, ["a", "onb", "b", "vdd"], wp, self.l, 1));
        }
        Subckt { name: self.name.clone(), ports: self.ports(), devices }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::Size;

    fn nfet_switch() -> SwitchParams {
        SwitchParams { name: "sw".into(), kind: SwitchKind::Nfet, l: 150, wn: 1000, body: SwitchBody::Vss }
    }

    #[test]
    fn nfet_switch_keeps_vss_as_a_port() {
        let subckt = nfet_switch().subckt();
        assert_eq!(subckt.ports, vec!["a", "b", "on", "vss"]);
        assert_eq!(subckt.devices.len(), 1);
        let xn = &subckt.devices[0];
        assert_eq!((xn.name.as_str(), xn.model.as_str()), ("xn", "sky130_fd_pr__nfet_01v8"));
        assert_eq!(xn.nodes, ["a", "on", "b", "vss"]);
        assert_eq!(xn.size, Size::Mos { w: 1000, l: 150, nf: 1 });

        let pocket = SwitchParams { body: SwitchBody::A, ..nfet_switch() }.subckt();
        assert_eq!(pocket.ports, vec!["a", "b", "on", "vss"]);
        assert_eq!(pocket.devices[0].nodes, ["a", "on", "b", "a"]);
    }

    #[test]
    fn transmission_gate() {
        let tgate = SwitchParams { kind: SwitchKind::Tgate { wp: 2500 }, ..nfet_switch() };
        let subckt = tgate.subckt();
        assert_eq!(subckt.ports, vec!["a", "b", "on", "onb", "vdd", "vss"]);
        assert_eq!(subckt.devices.len(), 2);
        assert_eq!(subckt.devices[0].nodes, ["a", "on", "b", "vss"]);
        let xp = &subckt.devices[1];
        assert_eq!((xp.name.as_str(), xp.model.as_str()), ("xp", "sky130_fd_pr__pfet_01v8"));
        assert_eq!(xp.nodes, ["a", "onb", "b", "vdd"]);
        assert_eq!(xp.size, Size::Mos { w: 2500, l: 150, nf: 1 });
    }
}
