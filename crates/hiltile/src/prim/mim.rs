//! MIM capacitor array: groups of unit capacitors, each unit an instance.

use crate::geom::Nm;
use crate::netlist::{port_list, Device, Subckt};
use crate::tech::MIM_UNIT_MODEL;

#[derive(Clone, Debug, PartialEq)]
pub struct MimGroup {
    pub name: String,
    pub units: usize,
    pub top: String,
    pub bottom: String,
}

#[derive(Clone, Debug, PartialEq)]
pub struct MimParams {
    pub name: String,
    pub unit_w: Nm,
    pub unit_l: Nm,
    pub dummies: usize,
    /// Net of both plates of every dummy.
    pub dummy_net: String,
    pub groups: Vec<MimGroup>,
}

impl MimParams {
    /// Port order: each group's top and bottom nets as they first appear, then the
    /// dummies' net.
    pub fn ports(&self) -> Vec<String> {
        let nets = self.groups.iter().flat_map(|g| [&g.top, &g.bottom]);
        port_list(nets, &[&self.dummy_net])
    }

    /// The model's c0 is the top plate (capm, reached on met4) and c1 the met3 bottom
    /// plate. The kit's Magic deck extracts its mimcap device with the mimcap net first and
    /// the m3 net second, and Netgen does not permute the two, so LVS needs this order.
    pub fn subckt(&self) -> Subckt {
        let mut devices = Vec::new();
        for group in &self.groups {
            for k in 0..group.units {
                let name = format!("x{}_{k}", group.name);
                devices.push(Device::capacitor(&name, MIM_UNIT_MODEL, [&group.top, &group.bottom], self.unit_w, self.unit_l));
            }
        }
        let tie = self.dummy_net.as_str();
        for k in 0..self.dummies {
            devices.push(Device::capacitor(&format!("xdummy_{k}"), MIM_UNIT_MODEL, [tie, tie], self.unit_w, self.unit_l));
        }
        Subckt { name: self.name.clone(), ports: self.ports(), devices }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::Size;

    fn group(name: &str, units: usize, top: &str, bottom: &str) -> MimGroup {
        MimGroup { name: name.into(), units, top: top.into(), bottom: bottom.into() }
    }

    #[test]
    fn units_and_dummies_with_top_plate_first() {
        let mim = MimParams {
            name: "c".into(),
            unit_w: 5000,
            unit_l: 5000,
            dummies: 1,
            dummy_net: "vss".into(),
            groups: vec![group("cc", 2, "x", "outp"), group("cl", 1, "outp", "vss")],
        };
        let subckt = mim.subckt();
        assert_eq!(subckt.ports, vec!["x", "outp", "vss"]);
        let expected = [("xcc_0", ["x", "outp"]), ("xcc_1", ["x", "outp"]), ("xcl_0", ["outp", "vss"]), ("xdummy_0", ["vss", "vss"])];
        assert_eq!(subckt.devices.len(), expected.len());
        for (device, (name, nodes)) in subckt.devices.iter().zip(expected) {
            assert_eq!(device.name, name);
            assert_eq!(device.model, "sky130_fd_pr__cap_mim_m3_1");
            assert_eq!(device.nodes, nodes);
            assert_eq!(device.size, Size::Capacitor { w: 5000, l: 5000 });
        }
    }
}
