//! Grid router: met2 and met4 vertical, met3 horizontal, A* for each net, and via4 taps up
//! to a supply's met5 strap.

use std::cmp::Reverse;
use std::collections::{BinaryHeap, HashSet};

use crate::geom::{Nm, Rect};
use crate::tech::Layer;

/// Column pitch: every met2 track, and met4 on every second one.
pub const PITCH_X: Nm = 460;
/// Row pitch of the met3 tracks.
pub const PITCH_Y: Nm = 680;

pub const MET2: usize = 0;
pub const MET3: usize = 1;
pub const MET4: usize = 2;
const LAYERS: usize = 3;

// drawn widths and via pads
const M2_WIRE: Nm = 260;
const M3_WIRE: Nm = 330;
const M4_WIRE: Nm = 300;
const VIA2: Nm = 200;
const M2_PAD: (Nm, Nm) = (280, 370); // via2.4 and via2.4a along the track
const M3_PAD_VIA2: Nm = 330; // via2.5
const M3_PAD_VIA3: (Nm, Nm) = (380, 330); // via3.5 along the track, via3.4 across
const M4_PAD: Nm = 330; // m4.3
const VIA3: Nm = 200;
const VIA4: Nm = crate::tech::VIA4;
const M4_PAD_VIA4: Nm = VIA4 + 2 * crate::tech::M4_ENC_VIA4;
/// Nearest a via4 cut's centre comes to its strap's edge.
pub const TAP_INSET: Nm = VIA4 / 2 + crate::tech::M5_ENC_VIA4;

/// Half size of the box that a node's wire or pad can reach, with half a pitch along
/// the track so that a wire between two free nodes is clear as well.
fn reach(layer: usize) -> (Nm, Nm) {
    match layer {
        MET2 => (M2_PAD.0 / 2, PITCH_Y / 2),
        MET3 => (PITCH_X / 2, M3_WIRE / 2),
        _ => (M4_PAD / 2, PITCH_Y / 2),
    }
}

pub fn layer_of(index: usize) -> Layer {
    match index {
        MET2 => Layer::Met2,
        MET3 => Layer::Met3,
        _ => Layer::Met4,
    }
}

const FREE: i32 = -1;
const BLOCKED: i32 = -2;

// path costs per step and per via
const COST_M2: u32 = 1360;
const COST_M3: u32 = 460;
const COST_M4: u32 = 680;
const COST_VIA2: u32 = 1500;
const COST_VIA3: u32 = 1500;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Node {
    pub layer: usize,
    pub col: usize,
    pub row: usize,
}

impl Node {
    pub fn new(layer: usize, col: usize, row: usize) -> Node {
        Node { layer, col, row }
    }
}

/// A net to route: each terminal is a set of nodes, any one of which reaches it. A net
/// with a strap lists the met4 nodes under it as its trunk, and every terminal is joined
/// to the strap, through a via4 tap on one of them, or to wiring that already is.
#[derive(Clone, Debug, Default)]
pub struct NetSpec {
    pub name: String,
    pub terminals: Vec<Vec<Node>>,
    pub trunk: Vec<Node>,
}

/// The wiring of one routed net.
#[derive(Clone, Debug, Default)]
pub struct Wiring {
    pub nodes: Vec<Node>,
    /// Pairs of neighbouring nodes on one layer, or one above the other (a via).
    pub edges: Vec<(Node, Node)>,
    /// met4 nodes with a via4 up to the net's strap
    pub taps: Vec<Node>,
}

impl Wiring {
    pub fn length(&self) -> Nm {
        self.edges
            .iter()
            .filter(|(a, b)| a.layer == b.layer)
            .map(|(a, _)| if a.layer == MET3 { PITCH_X } else { PITCH_Y })
            .sum()
    }
}

#[derive(Clone, Debug)]
pub struct Grid {
    pub cols: usize,
    pub rows: usize,
    owner: Vec<i32>,
    stamp: Vec<u32>,
    cost: Vec<u32>,
    back: Vec<u32>,
    generation: u32,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum RouteError {
    Unrouted { net: String, terminal: usize },
    NotMirrored { net: String, counterpart: String },
}

impl std::fmt::Display for RouteError {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        match self {
            RouteError::Unrouted { net, terminal } => {
                write!(f, "net '{net}' is unrouted: no path reaches its terminal {terminal} from the rest")
            }
            RouteError::NotMirrored { net, counterpart } => {
                write!(f, "nets '{net}' and '{counterpart}' cannot be routed as mirror images: their pins are not images about the axis")
            }
        }
    }
}

const NONE: u32 = u32::MAX;

impl Grid {
    pub fn new(cols: usize, rows: usize) -> Grid {
        let size = LAYERS * cols * rows * 2;
        let mut grid = Grid {
            cols,
            rows,
            owner: vec![FREE; LAYERS * cols * rows],
            stamp: vec![0; size],
            cost: vec![0; size],
            back: vec![NONE; size],
            generation: 0,
        };
        // the outer ring of nodes stays empty, for the block's edge
        for layer in 0..LAYERS {
            for col in 0..cols {
                for row in 0..rows {
                    let odd_met4 = layer == MET4 && col % 2 == 1;
                    if col == 0 || row == 0 || col + 1 == cols || row + 1 == rows || odd_met4 {
                        let at = grid.index(Node::new(layer, col, row));
                        grid.owner[at] = BLOCKED;
                    }
                }
            }
        }
        grid
    }

    pub fn x(col: usize) -> Nm {
        col as Nm * PITCH_X
    }

    pub fn y(row: usize) -> Nm {
        row as Nm * PITCH_Y
    }

    fn index(&self, node: Node) -> usize {
        (node.layer * self.cols + node.col) * self.rows + node.row
    }

    fn node(&self, index: usize) -> Node {
        let row = index % self.rows;
        let rest = index / self.rows;
        Node::new(rest / self.cols, rest % self.cols, row)
    }

    pub fn owner(&self, node: Node) -> Option<usize> {
        let value = self.owner[self.index(node)];
        (value >= 0).then_some(value as usize)
    }

    pub fn is_blocked(&self, node: Node) -> bool {
        self.owner[self.index(node)] == BLOCKED
    }

    /// Blocks every node whose reach comes within `space` of `rect` on `layer`.
    pub fn block(&mut self, layer: usize, rect: &Rect, space: Nm) {
        let (hx, hy) = reach(layer);
        let x0 = rect.x0 - space - hx;
        let x1 = rect.x1 + space + hx;
        let y0 = rect.y0 - space - hy;
        let y1 = rect.y1 + space + hy;
        let col0 = (x0.div_euclid(PITCH_X) + 1).max(0) as usize;
        let col1 = ((x1 - 1).div_euclid(PITCH_X)).min(self.cols as Nm - 1);
        let row0 = (y0.div_euclid(PITCH_Y) + 1).max(0) as usize;
        let row1 = ((y1 - 1).div_euclid(PITCH_Y)).min(self.rows as Nm - 1);
        if col1 < 0 || row1 < 0 {
            return;
        }
        for col in col0..=col1 as usize {
            for row in row0..=row1 as usize {
                let at = self.index(Node::new(layer, col, row));
                self.owner[at] = BLOCKED;
            }
        }
    }

    /// Nodes of `layer` whose reach comes within `space` of `rect`.
    pub fn nodes_near(&self, layer: usize, rect: &Rect, space: Nm) -> Vec<Node> {
        let (hx, hy) = reach(layer);
        let col0 = ((rect.x0 - space - hx).div_euclid(PITCH_X) + 1).max(0) as usize;
        let col1 = ((rect.x1 + space + hx - 1).div_euclid(PITCH_X)).min(self.cols as Nm - 1);
        let row0 = ((rect.y0 - space - hy).div_euclid(PITCH_Y) + 1).max(0) as usize;
        let row1 = ((rect.y1 + space + hy - 1).div_euclid(PITCH_Y)).min(self.rows as Nm - 1);
        let mut nodes = Vec::new();
        if col1 < 0 || row1 < 0 {
            return nodes;
        }
        for col in col0..=col1 as usize {
            for row in row0..=row1 as usize {
                nodes.push(Node::new(layer, col, row));
            }
        }
        nodes
    }

    /// Renames the owners after the nets are put in a new order: net `order[k]` becomes `k`.
    pub fn renumber(&mut self, order: &[usize]) {
        let mut new_id = vec![0i32; order.len()];
        for (k, &old) in order.iter().enumerate() {
            new_id[old] = k as i32;
        }
        for owner in self.owner.iter_mut() {
            if *owner >= 0 {
                *owner = new_id[*owner as usize];
            }
        }
    }

    /// Gives a node to a net, such as a terminal's node, whatever blocked it.
    pub fn reserve(&mut self, node: Node, net: usize) {
        let at = self.index(node);
        self.owner[at] = net as i32;
    }

    pub fn release(&mut self, node: Node) {
        let at = self.index(node);
        self.owner[at] = FREE;
    }

    /// The node's image about the column `axis`.
    pub fn mirror(&self, node: Node, axis: usize) -> Option<Node> {
        let col = (2 * axis).checked_sub(node.col)?;
        (col < self.cols).then_some(Node::new(node.layer, col, node.row))
    }

    /// Whether `net` may put wire on `node`: the node is free or its own, and on met3 no
    /// other net holds a neighbour on the same row, whose pad would come too close.
    fn usable(&self, node: Node, net: usize) -> bool {
        let owner = self.owner[self.index(node)];
        if owner != FREE && owner != net as i32 {
            return false;
        }
        if node.layer == MET3 {
            for col in [node.col.wrapping_sub(1), node.col + 1] {
                if col < self.cols {
                    let other = self.owner[self.index(Node::new(MET3, col, node.row))];
                    if other >= 0 && other != net as i32 {
                        return false;
                    }
                }
            }
        }
        true
    }

    fn neighbours(&self, node: Node) -> Vec<(Node, u32, bool)> {
        let mut list = Vec::with_capacity(4);
        match node.layer {
            MET3 => {
                if node.col > 0 {
                    list.push((Node::new(MET3, node.col - 1, node.row), COST_M3, false));
                }
                if node.col + 1 < self.cols {
                    list.push((Node::new(MET3, node.col + 1, node.row), COST_M3, false));
                }
                list.push((Node::new(MET2, node.col, node.row), COST_VIA2, true));
                if node.col % 2 == 0 {
                    list.push((Node::new(MET4, node.col, node.row), COST_VIA3, true));
                }
            }
            layer => {
                let step = if layer == MET2 { COST_M2 } else { COST_M4 };
                if node.row > 0 {
                    list.push((Node::new(layer, node.col, node.row - 1), step, false));
                }
                if node.row + 1 < self.rows {
                    list.push((Node::new(layer, node.col, node.row + 1), step, false));
                }
                list.push((Node::new(MET3, node.col, node.row), if layer == MET2 { COST_VIA2 } else { COST_VIA3 }, true));
            }
        }
        list
    }

    /// Routes each net in order; a pair in `mirrored` is routed as the image of its first
    /// net about column `axis`, at the first net's turn.
    pub fn route(&mut self, nets: &[NetSpec], mirrored: &[(usize, usize)], axis: usize) -> Result<Vec<Wiring>, RouteError> {
        let mut wirings = vec![Wiring::default(); nets.len()];
        let mut done = vec![false; nets.len()];
        for (net, spec) in nets.iter().enumerate() {
            for terminal in &spec.terminals {
                for &node in terminal {
                    self.reserve(node, net);
                }
            }
        }

        for net in 0..nets.len() {
            if done[net] {
                continue;
            }
            let partner = mirrored.iter().find_map(|&(a, b)| if a == net { Some(b) } else { None });
            let spec = match partner {
                Some(other) => match self.mirror_terminals(&nets[net], &nets[other], axis) {
                    Some((spec, _)) => spec,
                    None => return Err(RouteError::NotMirrored { net: nets[net].name.clone(), counterpart: nets[other].name.clone() }),
                },
                None => nets[net].clone(),
            };
            let wiring = self.route_net(net, &spec, partner.map(|other| (other, axis)))?;
            if let Some(other) = partner {
                let image = self.image(&wiring, axis);
                self.commit(other, &image);
                wirings[other] = image;
                done[other] = true;
            }
            self.commit(net, &wiring);
            wirings[net] = wiring;
            done[net] = true;
        }
        Ok(wirings)
    }

    /// The two nets cut down to the terminal nodes whose images belong to the other net's
    /// matching terminal, or None when some terminal has no image at all. A pin with two
    /// equal shapes, such as a resistor array's force and sense pins, can then pair with a
    /// cell whose two shapes are not each other's images.
    pub fn mirror_terminals(&self, a: &NetSpec, b: &NetSpec, axis: usize) -> Option<(NetSpec, NetSpec)> {
        if a.terminals.len() != b.terminals.len() {
            return None;
        }
        let mut left = a.clone();
        let mut right = b.clone();
        let mut used = vec![false; b.terminals.len()];
        for (i, terminal) in a.terminals.iter().enumerate() {
            let images: Vec<Node> = terminal.iter().filter_map(|&n| self.mirror(n, axis)).collect();
            let j = (0..b.terminals.len()).find(|&j| !used[j] && b.terminals[j].iter().any(|n| images.contains(n)))?;
            used[j] = true;
            left.terminals[i] = terminal.iter().copied().filter(|&n| self.mirror(n, axis).is_some_and(|m| b.terminals[j].contains(&m))).collect();
            right.terminals[j] = left.terminals[i].iter().filter_map(|&n| self.mirror(n, axis)).collect();
        }
        Some((left, right))
    }

    fn image(&self, wiring: &Wiring, axis: usize) -> Wiring {
        let flip = |n: Node| self.mirror(n, axis).expect("checked during the search");
        Wiring {
            nodes: wiring.nodes.iter().map(|&n| flip(n)).collect(),
            edges: wiring.edges.iter().map(|&(a, b)| (flip(a), flip(b))).collect(),
            taps: wiring.taps.iter().map(|&n| flip(n)).collect(),
        }
    }

    fn commit(&mut self, net: usize, wiring: &Wiring) {
        for &node in &wiring.nodes {
            self.reserve(node, net);
        }
    }

    /// A tree over the net's terminals: each search runs from the tree so far to the
    /// nearest terminal not yet reached.
    fn route_net(&mut self, net: usize, spec: &NetSpec, partner: Option<(usize, usize)>) -> Result<Wiring, RouteError> {
        let mut wiring = Wiring::default();
        if spec.terminals.is_empty() {
            return Ok(wiring);
        }
        let mut reached = vec![false; spec.terminals.len()];
        let mut on_tree: HashSet<Node> = HashSet::new();
        // a strapped net starts from its strap, any other from its first terminal; a
        // terminal's own nodes other than the one taken stay reserved until the end
        if spec.trunk.is_empty() {
            reached[0] = true;
            let first = spec.terminals[0][0];
            wiring.nodes.push(first);
            on_tree.insert(first);
        }
        let trunk_box = bounds(&spec.trunk);
        loop {
            let left: Vec<usize> = (0..spec.terminals.len()).filter(|&t| !reached[t]).collect();
            if left.is_empty() {
                break;
            }
            // the terminal nearest the tree goes next, so that the search has a tight bound
            let distance = |node: &Node| -> usize {
                let to_tree = wiring.nodes.iter().map(|n| n.col.abs_diff(node.col) + n.row.abs_diff(node.row)).min();
                let to_trunk = trunk_box.map(|(col0, col1, row0, row1)| {
                    node.col.saturating_sub(col1) + col0.saturating_sub(node.col) + node.row.saturating_sub(row1) + row0.saturating_sub(node.row)
                });
                to_tree.into_iter().chain(to_trunk).min().unwrap_or(0)
            };
            let next = *left
                .iter()
                .min_by_key(|&&t| (spec.terminals[t].iter().map(distance).min().unwrap_or(usize::MAX), t))
                .unwrap();
            let Some(path) = self.search(net, &wiring, spec, &[next], partner) else {
                return Err(RouteError::Unrouted { net: spec.name.clone(), terminal: next });
            };
            let end = *path.last().unwrap();
            if !on_tree.contains(&path[0]) {
                // the search started from the strap: a new tap
                self.claim_tap(path[0], net);
                wiring.taps.push(path[0]);
            }
            for &t in &left {
                if spec.terminals[t].contains(&end) {
                    reached[t] = true;
                }
            }
            for pair in path.windows(2) {
                wiring.edges.push((pair[0], pair[1]));
            }
            for &node in &path {
                if on_tree.insert(node) {
                    wiring.nodes.push(node);
                }
            }
            // the tree may already pass another terminal's node
            for t in 0..spec.terminals.len() {
                if !reached[t] && spec.terminals[t].iter().any(|n| on_tree.contains(n)) {
                    reached[t] = true;
                }
            }
        }

        // alternatives that were not taken go back to the pool
        for terminal in &spec.terminals {
            for &node in terminal {
                if !on_tree.contains(&node) {
                    self.release(node);
                    if let Some((_, axis)) = partner {
                        if let Some(image) = self.mirror(node, axis) {
                            self.release(image);
                        }
                    }
                }
            }
        }
        Ok(wiring)
    }

    fn state(&self, node: Node, by_via: bool) -> usize {
        self.index(node) * 2 + by_via as usize
    }

    fn search(&mut self, net: usize, tree: &Wiring, spec: &NetSpec, left: &[usize], partner: Option<(usize, usize)>) -> Option<Vec<Node>> {
        self.generation += 1;
        let generation = self.generation;
        let mut targets: Vec<Node> = Vec::new();
        for &t in left {
            targets.extend(spec.terminals[t].iter().copied());
        }
        let col0 = targets.iter().map(|n| n.col).min()?;
        let col1 = targets.iter().map(|n| n.col).max()?;
        let row0 = targets.iter().map(|n| n.row).min()?;
        let row1 = targets.iter().map(|n| n.row).max()?;
        // the distance is weighted by 1.5: the search then runs about five times faster on
        // the amplifier for 0.2 % more wire; at 2 the changed paths left a net unrouted
        let heuristic = |n: Node| -> u32 {
            let dx = if n.col < col0 { col0 - n.col } else { n.col.saturating_sub(col1) };
            let dy = if n.row < row0 { row0 - n.row } else { n.row.saturating_sub(row1) };
            ((dx as u32) * COST_M3 + (dy as u32) * COST_M4) * 3 / 2
        };
        let target_set: HashSet<Node> = targets.iter().copied().collect();
        let is_target = |n: Node| target_set.contains(&n);

        let mut heap: BinaryHeap<Reverse<(u32, u32, usize)>> = BinaryHeap::new();
        let mut along: HashSet<Node> = HashSet::new();
        for &(a, b) in &tree.edges {
            if a.layer == b.layer {
                along.insert(a);
                along.insert(b);
            }
        }
        let terminal_nodes: HashSet<Node> = spec.terminals.iter().flatten().copied().collect();
        for &node in &tree.nodes {
            // a lone pad may not take a second via, so a source that no wire runs through
            // on its own layer starts as if it came by via
            let by_via = !(along.contains(&node) || terminal_nodes.contains(&node));
            let state = self.state(node, by_via);
            self.stamp[state] = generation;
            self.cost[state] = 0;
            self.back[state] = NONE;
            heap.push(Reverse((heuristic(node), u32::MAX, state)));
        }
        // a new tap may also take a via3 down, which stacks inside its via4 pad
        let on_tree: HashSet<Node> = tree.nodes.iter().copied().collect();
        let taps: Vec<Node> = spec.trunk.iter().copied().filter(|n| !on_tree.contains(n) && self.tap_fits(*n, net, &tree.taps)).collect();
        for node in taps {
            let state = self.state(node, false);
            self.stamp[state] = generation;
            self.cost[state] = 0;
            self.back[state] = NONE;
            heap.push(Reverse((heuristic(node), u32::MAX, state)));
        }

        // on equal estimates the deeper state goes first, which keeps the search narrow
        while let Some(Reverse((_, depth, state))) = heap.pop() {
            let cost = u32::MAX - depth;
            if self.stamp[state] == generation && self.cost[state] < cost {
                continue;
            }
            let node = self.node(state / 2);
            let by_via = state % 2 == 1;
            if is_target(node) && cost > 0 {
                return Some(self.trace(state));
            }
            for (next, step, via) in self.neighbours(node) {
                if via && by_via {
                    continue;
                }
                if !self.usable(next, net) {
                    continue;
                }
                if let Some((other, axis)) = partner {
                    match self.mirror(next, axis) {
                        Some(image) if image != next && self.usable(image, other) => {}
                        _ => continue,
                    }
                }
                let next_state = self.state(next, via);
                let next_cost = cost + step;
                if self.stamp[next_state] != generation || next_cost < self.cost[next_state] {
                    self.stamp[next_state] = generation;
                    self.cost[next_state] = next_cost;
                    self.back[next_state] = state as u32;
                    heap.push(Reverse((next_cost + heuristic(next), u32::MAX - next_cost, next_state)));
                }
            }
        }
        None
    }

    /// The met4 nodes that a tap's via4 pad comes too near to hold another net: the node
    /// and the next track and node on each side.
    fn tap_window(&self, node: Node) -> Vec<Node> {
        let mut window = Vec::new();
        for col in [node.col.wrapping_sub(2), node.col, node.col + 2] {
            for row in [node.row.wrapping_sub(1), node.row, node.row + 1] {
                if col < self.cols && row < self.rows {
                    window.push(Node::new(MET4, col, row));
                }
            }
        }
        window
    }

    /// Whether a via4 tap fits at `node`: its window is free or the net's own, and it keeps
    /// via4.2 from the net's other taps.
    fn tap_fits(&self, node: Node, net: usize, taps: &[Node]) -> bool {
        let window = self.tap_window(node);
        let pitch = (VIA4 + crate::tech::VIA4_SPACE) as usize;
        window.len() == 9
            && window.iter().all(|&n| {
                let owner = self.owner[self.index(n)];
                owner == FREE || owner == net as i32
            })
            && taps.iter().all(|t| t.col.abs_diff(node.col) * PITCH_X as usize >= pitch || t.row.abs_diff(node.row) * PITCH_Y as usize >= pitch)
    }

    fn claim_tap(&mut self, node: Node, net: usize) {
        for n in self.tap_window(node) {
            self.reserve(n, net);
        }
    }

    fn trace(&self, mut state: usize) -> Vec<Node> {
        let mut path = vec![self.node(state / 2)];
        while self.back[state] != NONE {
            state = self.back[state] as usize;
            path.push(self.node(state / 2));
        }
        path.reverse();
        path
    }
}

impl Grid {
    /// Widens a routed net to three tracks wherever both neighbouring tracks, and their
    /// ends, are free: met3 runs over the rows above and below, met4 runs over the met4
    /// tracks left and right. Returns the wide wires; the tracks they cover become the net's.
    pub fn widen(&mut self, net: usize, wiring: &Wiring) -> Vec<(Layer, Rect)> {
        let mut out = Vec::new();
        for layer in [MET3, MET4] {
            for (line, first, last) in runs(wiring, layer) {
                // the two nodes beside position `at` of the run
                let beside = |at: usize| -> [Option<Node>; 2] {
                    let pick = |col: usize, row: usize| (col < self.cols && row < self.rows).then(|| Node::new(layer, col, row));
                    match layer {
                        MET3 => [line.checked_sub(1).and_then(|row| pick(at, row)), pick(at, line + 1)],
                        _ => [line.checked_sub(2).and_then(|col| pick(col, at)), pick(line + 2, at)],
                    }
                };
                let owner = |n: Option<Node>| n.map(|n| self.owner[self.index(n)]);
                let free = |at: usize| beside(at).into_iter().all(|n| matches!(owner(n), Some(o) if o == FREE || o == net as i32));
                // a met3 run may not end beside another net's node, whose pad would come too close
                let clear_end = |at: Option<usize>| {
                    layer != MET3
                        || at.is_none_or(|at| beside(at).into_iter().all(|n| !matches!(owner(n), Some(o) if o >= 0 && o != net as i32)))
                };
                let mut pieces = Vec::new();
                let mut at = first;
                while at <= last {
                    if !free(at) {
                        at += 1;
                        continue;
                    }
                    let mut end = at;
                    while end < last && free(end + 1) {
                        end += 1;
                    }
                    let (mut a, mut b) = (at, end);
                    while a < b && !clear_end(a.checked_sub(1)) {
                        a += 1;
                    }
                    while a < b && !clear_end(Some(b + 1)) {
                        b -= 1;
                    }
                    if a < b && clear_end(a.checked_sub(1)) && clear_end(Some(b + 1)) {
                        pieces.push((a, b));
                    }
                    at = end + 1;
                }
                let taken: Vec<Node> = pieces.iter().flat_map(|&(a, b)| (a..=b).flat_map(|p| beside(p).into_iter().flatten())).collect();
                for node in taken {
                    self.reserve(node, net);
                }
                for (a, b) in pieces {
                    let rect = match layer {
                        MET3 => Rect::new(
                            Grid::x(a) - M3_PAD_VIA3.0 / 2,
                            Grid::y(line - 1) - M3_WIRE / 2,
                            Grid::x(b) + M3_PAD_VIA3.0 / 2,
                            Grid::y(line + 1) + M3_WIRE / 2,
                        ),
                        _ => Rect::new(
                            Grid::x(line - 2) - M4_WIRE / 2,
                            Grid::y(a) - M4_PAD / 2,
                            Grid::x(line + 2) + M4_WIRE / 2,
                            Grid::y(b) + M4_PAD / 2,
                        ),
                    };
                    out.push((layer_of(layer), rect));
                }
            }
        }
        out
    }
}

/// (first column, last column, first row, last row) of a set of nodes.
fn bounds(nodes: &[Node]) -> Option<(usize, usize, usize, usize)> {
    let cols = nodes.iter().map(|n| n.col);
    let rows = nodes.iter().map(|n| n.row);
    Some((cols.clone().min()?, cols.max()?, rows.clone().min()?, rows.max()?))
}

/// Straight runs of a net on one layer: (row or column, first and last node along it).
fn runs(wiring: &Wiring, layer: usize) -> Vec<(usize, usize, usize)> {
    let mut steps: Vec<(usize, usize)> = wiring
        .edges
        .iter()
        .filter(|(a, b)| a.layer == layer && b.layer == layer)
        .map(|(a, b)| match layer {
            MET3 => (a.row, a.col.min(b.col)),
            _ => (a.col, a.row.min(b.row)),
        })
        .collect();
    steps.sort();
    steps.dedup();
    let mut out: Vec<(usize, usize, usize)> = Vec::new();
    for (line, start) in steps {
        match out.last_mut() {
            Some((l, _, last)) if *l == line && *last == start => *last = start + 1,
            _ => out.push((line, start, start + 1)),
        }
    }
    out
}

/// The drawn shapes of a net's wiring: wires, via cuts and their pads.
pub fn shapes(wiring: &Wiring) -> Vec<(Layer, Rect)> {
    let mut out = Vec::new();
    let centre = |n: Node| (Grid::x(n.col), Grid::y(n.row));
    for &(a, b) in &wiring.edges {
        let (xa, ya) = centre(a);
        let (xb, yb) = centre(b);
        if a.layer == b.layer {
            match a.layer {
                MET2 => out.push((Layer::Met2, Rect::new(xa - M2_WIRE / 2, ya.min(yb) - M2_PAD.1 / 2, xa + M2_WIRE / 2, ya.max(yb) + M2_PAD.1 / 2))),
                MET3 => out.push((Layer::Met3, Rect::new(xa.min(xb) - M3_PAD_VIA3.0 / 2, ya - M3_WIRE / 2, xa.max(xb) + M3_PAD_VIA3.0 / 2, ya + M3_WIRE / 2))),
                _ => out.push((Layer::Met4, Rect::new(xa - M4_WIRE / 2, ya.min(yb) - M4_PAD / 2, xa + M4_WIRE / 2, ya.max(yb) + M4_PAD / 2))),
            }
            continue;
        }
        let (low, _) = if a.layer < b.layer { (a, b) } else { (b, a) };
        if low.layer == MET2 {
            out.push((Layer::Via2, Rect::centred(xa, ya, VIA2, VIA2)));
            out.push((Layer::Met2, Rect::centred(xa, ya, M2_PAD.0, M2_PAD.1)));
            out.push((Layer::Met3, Rect::centred(xa, ya, M3_PAD_VIA2, M3_PAD_VIA2)));
        } else {
            out.push((Layer::Via3, Rect::centred(xa, ya, VIA3, VIA3)));
            out.push((Layer::Met3, Rect::centred(xa, ya, M3_PAD_VIA3.0, M3_PAD_VIA3.1)));
            out.push((Layer::Met4, Rect::centred(xa, ya, M4_PAD, M4_PAD)));
        }
    }

    for &tap in &wiring.taps {
        let (x, y) = centre(tap);
        out.push((Layer::Via4, Rect::centred(x, y, VIA4, VIA4)));
        out.push((Layer::Met4, Rect::centred(x, y, M4_PAD_VIA4, M4_PAD_VIA4)));
    }

    // two pieces of one net on neighbouring met3 nodes would leave a gap under the
    // spacing rule, so they are bridged
    let on_met3: Vec<Node> = wiring.nodes.iter().copied().filter(|n| n.layer == MET3).collect();
    for &node in &on_met3 {
        let right = Node::new(MET3, node.col + 1, node.row);
        let drawn = |n: Node| wiring.edges.iter().any(|&(a, b)| a == n || b == n);
        if on_met3.contains(&right) && drawn(node) && drawn(right) && !wiring.edges.iter().any(|&e| e == (node, right) || e == (right, node)) {
            let (x, y) = centre(node);
            out.push((Layer::Met3, Rect::new(x, y - M3_WIRE / 2, x + PITCH_X, y + M3_WIRE / 2)));
        }
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    fn two_pin(name: &str, a: Node, b: Node) -> NetSpec {
        NetSpec { name: name.to_string(), terminals: vec![vec![a], vec![b]], ..Default::default() }
    }

    #[test]
    fn crossing_nets_take_different_layers() {
        let mut grid = Grid::new(21, 21);
        let across = two_pin("across", Node::new(MET3, 2, 10), Node::new(MET3, 18, 10));
        let up = two_pin("up", Node::new(MET2, 10, 2), Node::new(MET2, 10, 18));
        let wirings = grid.route(&[across, up], &[], 10).unwrap();
        let layers = |w: &Wiring| -> Vec<usize> {
            let mut l: Vec<usize> = w.nodes.iter().filter(|n| n.col == 10 && n.row == 10).map(|n| n.layer).collect();
            l.sort();
            l
        };
        let a = layers(&wirings[0]);
        let b = layers(&wirings[1]);
        assert!(!a.is_empty() && !b.is_empty());
        assert!(a.iter().all(|l| !b.contains(l)), "{a:?} {b:?}");
    }

    #[test]
    fn mirrored_pair_has_equal_length() {
        let mut grid = Grid::new(41, 21);
        // an obstacle on one side only, which the image must respect as well
        grid.block(MET3, &Rect::new(Grid::x(26), Grid::y(9), Grid::x(27), Grid::y(9)), 0);
        let a = two_pin("pa", Node::new(MET2, 12, 3), Node::new(MET2, 16, 15));
        let b = two_pin("pb", Node::new(MET2, 28, 3), Node::new(MET2, 24, 15));
        let wirings = grid.route(&[a, b], &[(0, 1)], 20).unwrap();
        assert!(wirings[0].length() > 0);
        assert_eq!(wirings[0].length(), wirings[1].length());
        for node in &wirings[1].nodes {
            assert!(wirings[0].nodes.contains(&grid.mirror(*node, 20).unwrap()));
        }
    }

    #[test]
    fn pair_whose_pins_are_not_images_is_refused() {
        let mut grid = Grid::new(41, 21);
        let a = two_pin("pa", Node::new(MET2, 12, 3), Node::new(MET2, 16, 15));
        let b = two_pin("pb", Node::new(MET2, 28, 3), Node::new(MET2, 26, 15));
        let err = grid.route(&[a, b], &[(0, 1)], 20).unwrap_err();
        assert_eq!(err, RouteError::NotMirrored { net: "pa".into(), counterpart: "pb".into() });
    }

    #[test]
    fn walled_in_pin_is_named() {
        let mut grid = Grid::new(21, 21);
        for layer in [MET2, MET3, MET4] {
            grid.block(layer, &Rect::new(Grid::x(12), Grid::y(2), Grid::x(18), Grid::y(18)), 0);
        }
        let spec = two_pin("vbp", Node::new(MET2, 3, 10), Node::new(MET2, 15, 10));
        let err = grid.route(&[spec], &[], 10).unwrap_err();
        assert_eq!(err, RouteError::Unrouted { net: "vbp".into(), terminal: 1 });
        assert!(err.to_string().contains("'vbp'"));
    }

    #[test]
    fn wide_net_takes_free_neighbours_only() {
        let mut grid = Grid::new(41, 21);
        let spec = two_pin("vdd", Node::new(MET3, 4, 10), Node::new(MET3, 30, 10));
        grid.reserve(Node::new(MET3, 20, 12), 1);
        let wirings = grid.route(&[spec], &[], 20).unwrap();
        let wide = grid.widen(0, &wirings[0]);
        assert_eq!(wide.len(), 1);
        let (layer, rect) = wide[0];
        assert_eq!(layer, Layer::Met3);
        assert_eq!(rect.height(), 2 * PITCH_Y + M3_WIRE);
        assert_eq!(grid.owner(Node::new(MET3, 12, 11)), Some(0));

        // a net beside the run splits it, and the pieces stop one node short of it
        let mut crowded = Grid::new(41, 21);
        crowded.reserve(Node::new(MET3, 12, 11), 1);
        let spec = two_pin("vdd", Node::new(MET3, 4, 10), Node::new(MET3, 30, 10));
        let wirings = crowded.route(&[spec], &[], 20).unwrap();
        let wide = crowded.widen(0, &wirings[0]);
        assert_eq!(wide.len(), 2);
        assert!(wide[0].1.x1 <= Grid::x(10) + M3_PAD_VIA3.0 / 2, "{}", wide[0].1);
        assert!(wide[1].1.x0 >= Grid::x(14) - M3_PAD_VIA3.0 / 2, "{}", wide[1].1);
    }

    /// A strap over met4 columns 20 to 28 and rows 2 to 28.
    fn strapped(name: &str, terminals: Vec<Vec<Node>>) -> NetSpec {
        let trunk = (20..=28).step_by(2).flat_map(|col| (2..=28).map(move |row| Node::new(MET4, col, row))).collect();
        NetSpec { name: name.to_string(), terminals, trunk }
    }

    #[test]
    fn strapped_net_joins_each_pin_to_its_strap() {
        let mut grid = Grid::new(45, 31);
        let pins = vec![vec![Node::new(MET2, 6, 5)], vec![Node::new(MET2, 38, 12)], vec![Node::new(MET2, 22, 25)]];
        let wirings = grid.route(&[strapped("vdd", pins)], &[], 22).unwrap();
        let wiring = &wirings[0];
        assert!(!wiring.taps.is_empty());
        // no two taps closer than via4.2 allows, and each tap's window is the net's
        for (i, a) in wiring.taps.iter().enumerate() {
            for b in &wiring.taps[i + 1..] {
                assert!(a.col.abs_diff(b.col) >= 4 || a.row.abs_diff(b.row) >= 3, "{a:?} {b:?}");
            }
            for node in grid.tap_window(*a) {
                assert_eq!(grid.owner(node), Some(0), "{node:?} beside the tap {a:?}");
            }
        }
        // the pins and the taps are one tree
        let mut reached = HashSet::from([wiring.taps[0]]);
        loop {
            let before = reached.len();
            for &(a, b) in &wiring.edges {
                if reached.contains(&a) || reached.contains(&b) {
                    reached.insert(a);
                    reached.insert(b);
                }
            }
            reached.extend(wiring.taps.iter().copied());
            if reached.len() == before {
                break;
            }
        }
        for pin in [Node::new(MET2, 6, 5), Node::new(MET2, 38, 12), Node::new(MET2, 22, 25)] {
            assert!(reached.contains(&pin), "{pin:?} is not joined to the strap");
        }
        let drawn = shapes(wiring);
        assert_eq!(drawn.iter().filter(|(l, _)| *l == Layer::Via4).count(), wiring.taps.len());
    }

    #[test]
    fn tap_keeps_clear_of_another_net() {
        let mut grid = Grid::new(45, 31);
        // another net runs up column 22, so only columns 26 and 28 hold a tap's window
        for row in 1..30 {
            grid.reserve(Node::new(MET4, 22, row), 1);
        }
        let pin = vec![vec![Node::new(MET2, 10, 15)]];
        let wirings = grid.route(&[strapped("vdd", pin)], &[], 22).unwrap();
        assert!(!wirings[0].taps.is_empty());
        for tap in &wirings[0].taps {
            assert!(tap.col >= 26, "{tap:?} sits beside the other net");
        }

        // with every column of the strap taken, the pin cannot reach it
        let mut walled = Grid::new(45, 31);
        for col in [20, 24, 28] {
            for row in 1..30 {
                walled.reserve(Node::new(MET4, col, row), 1);
            }
        }
        let err = walled.route(&[strapped("vdd", vec![vec![Node::new(MET2, 10, 15)]])], &[], 22).unwrap_err();
        assert_eq!(err, RouteError::Unrouted { net: "vdd".into(), terminal: 0 });
    }

    #[test]
    fn neighbouring_met3_nodes_of_two_nets_are_kept_apart() {
        let mut grid = Grid::new(21, 21);
        grid.reserve(Node::new(MET3, 10, 10), 0);
        assert!(!grid.usable(Node::new(MET3, 11, 10), 1));
        assert!(grid.usable(Node::new(MET3, 11, 10), 0));
        assert!(grid.usable(Node::new(MET3, 12, 10), 1));
        assert!(grid.usable(Node::new(MET3, 11, 11), 1));
    }
}
