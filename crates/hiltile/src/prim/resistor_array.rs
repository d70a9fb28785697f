//! Resistor array: branches of series-parallel 0.35 um poly units, each unit an instance.

use crate::geom::Nm;
use crate::netlist::{port_list, Device, Subckt};
use crate::tech::RES_UNIT_MODEL;

/// `parallel` strings of `series` units from net a to net b.
#[derive(Clone, Debug, PartialEq)]
pub struct Branch {
    pub name: String,
    pub a: String,
    pub b: String,
    pub series: usize,
    pub parallel: usize,
}

impl Branch {
    /// Node `k` of string `string`, where node 0 is a and node `series` is b.
    pub fn node(&self, string: usize, k: usize) -> String {
        if k == 0 {
            self.a.clone()
        } else if k == self.series {
            self.b.clone()
        } else {
            format!("{}_{string}_{k}", self.name)
        }
    }

    /// The nets between units, which must not meet any other net of the cell.
    pub fn inner_nodes(&self) -> Vec<String> {
        (0..self.parallel).flat_map(|string| (1..self.series).map(move |k| self.node(string, k))).collect()
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct ResistorArrayParams {
    pub name: String,
    /// Body length of one unit.
    pub unit_l: Nm,
    /// Net of the body terminal and of the dummies.
    pub body_net: String,
    pub dummies: usize,
    pub branches: Vec<Branch>,
}

impl ResistorArrayParams {
    /// Port order: the branch ends as they first appear, then the body's net.
    pub fn ports(&self) -> Vec<String> {
        let ends = self.branches.iter().flat_map(|b| [&b.a, &b.b]);
        port_list(ends, &[&self.body_net])
    }

    /// Unit `u` of a string runs from node `u` to node `u + 1`.
    pub fn subckt(&self) -> Subckt {
        let body = self.body_net.as_str();
        let mut devices = Vec::new();
        for branch in &self.branches {
            for string in 0..branch.parallel {
                for unit in 0..branch.series {
                    let name = format!("x{}_{string}_{unit}", branch.name);
                    let (r0, r1) = (branch.node(string, unit), branch.node(string, unit + 1));
                    devices.push(Device::resistor(&name, RES_UNIT_MODEL, [&r0, &r1, body], self.unit_l));
                }
            }
        }
        for k in 0..self.dummies {
            devices.push(Device::resistor(&format!("xdummy_{k}"), RES_UNIT_MODEL, [body; 3], self.unit_l));
        }
        Subckt { name: self.name.clone(), ports: self.ports(), devices }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::Size;

    fn branch(name: &str, a: &str, b: &str, series: usize, parallel: usize) -> Branch {
        Branch { name: name.into(), a: a.into(), b: b.into(), series, parallel }
    }

    fn feedback() -> ResistorArrayParams {
        ResistorArrayParams {
            name: "r".into(),
            unit_l: 10_000,
            body_net: "vss".into(),
            dummies: 2,
            branches: vec![branch("top", "outp", "mid", 3, 2), branch("bot", "mid", "outn", 1, 1)],
        }
    }

    #[test]
    fn every_unit_is_its_own_instance() {
        let subckt = feedback().subckt();
        assert_eq!(subckt.ports, vec!["outp", "mid", "outn", "vss"]);
        let expected = [
            ("xtop_0_0", ["outp", "top_0_1", "vss"]),
            ("xtop_0_1", ["top_0_1", "top_0_2", "vss"]),
            ("xtop_0_2", ["top_0_2", "mid", "vss"]),
            ("xtop_1_0", ["outp", "top_1_1", "vss"]),
            ("xtop_1_1", ["top_1_1", "top_1_2", "vss"]),
            ("xtop_1_2", ["top_1_2", "mid", "vss"]),
            ("xbot_0_0", ["mid", "outn", "vss"]),
            ("xdummy_0", ["vss", "vss", "vss"]),
            ("xdummy_1", ["vss", "vss", "vss"]),
        ];
        assert_eq!(subckt.devices.len(), expected.len());
        for (device, (name, nodes)) in subckt.devices.iter().zip(expected) {
            assert_eq!(device.name, name);
            assert_eq!(device.model, "sky130_fd_pr__res_high_po_0p35");
            assert_eq!(device.nodes, nodes);
            assert_eq!(device.size, Size::Resistor { l: 10_000 });
        }
    }

    #[test]
    fn inner_nodes_of_a_branch() {
        let array = feedback();
        assert_eq!(array.branches[0].inner_nodes(), vec!["top_0_1", "top_0_2", "top_1_1", "top_1_2"]);
        assert!(array.branches[1].inner_nodes().is_empty());
    }

    #[test]
    fn body_net_as_a_branch_end_is_one_port() {
        let array = ResistorArrayParams { dummies: 0, branches: vec![branch("r", "vss", "x", 1, 1)], ..feedback() };
        assert_eq!(array.ports(), vec!["x", "vss"]);
        assert_eq!(array.subckt().devices.len(), 1);
    }
}
