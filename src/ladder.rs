//! The tiler: N conventional stages in a row, with the storage and the output
//! reservoir in a second row under them.
//!
//! Stages abut on the unit pitch of their pump arrays, so that the inp and inn
//! buses in their channels line up and are bridged across each gap. Stage k's
//! vh meets stage k+1's vl in met2 at the gap between them. Between the two rows
//! runs a routing channel of met1 tracks, gnd on top, then n1, n2 and out, fed
//! by met2 verticals from above and below.

use crate::geom::{Cell, Rect};
use crate::netlist::{Device, Subckt};
use crate::prim::mim::join_sheets;
use crate::prim::stack::StackSpec;
use crate::stage::{via_pair, ConvStageSpec};
use crate::tech::{self, Layer};

#[derive(Clone, Debug, PartialEq)]
pub struct LadderSpec {
    pub cell: String,
    pub stages: u32,
    /// The first stage, NMOS on the substrate.
    pub first: ConvStageSpec,
    /// Every other stage, NMOS in its own deep n-well.
    pub upper: ConvStageSpec,
    /// Storage from each interstage node to gnd; its net is set per node.
    pub storage: StackSpec,
    /// Output reservoir from out to gnd.
    pub reservoir: StackSpec,
}

// met3 plates of neighbouring stages keep capm.2b, and capm keeps 1.34 um from the
// next stage's met3 (Magic's capm.11)
const STAGE_GAP: i64 = 1220;
pub(crate) const WIRE: i64 = 1000;
pub(crate) const TRACK_SPACE: i64 = 1000;
const CHANNEL_CLEAR: i64 = 1500;
// between the stacked arrays of the second row: met5 sheets keep m5.2 (1.6 um)
const ROW_SPACE: i64 = 2000;
// how far the out and stage 1's gnd run sideways from their rail tracks
const OUT_RUN: i64 = 3000;
const GND_RUN: i64 = 3000;
const NUDGE: i64 = 5000;
const NUDGES: i64 = 40;

/// A met2 vertical in the routing channel, bottom to top.
#[derive(Clone, Copy, Debug)]
pub(crate) struct Vertical {
    pub(crate) x: i64,
    pub(crate) y0: i64,
    pub(crate) y1: i64,
}

impl LadderSpec {
    pub fn node(&self, k: u32) -> String {
        match k {
            0 => "gnd".into(),
            k if k == self.stages => "out".into(),
            k => format!("n{k}"),
        }
    }

    pub fn ports(&self) -> Vec<String> {
        ["inp", "inn", "out", "gnd"].iter().map(|p| p.to_string()).collect()
    }

    fn storage_at(&self, k: u32) -> StackSpec {
        StackSpec {
            cell: format!("{}_storage{k}", self.cell),
            net: self.node(k),
            ..self.storage.clone()
        }
    }

    /// The stage subcircuits, then the ladder.
    pub fn subckts(&self) -> Vec<Subckt> {
        let mut devices = Vec::new();
        for k in 1..=self.stages {
            let (cell, mut nets) = if k == 1 {
                (&self.first.cell, vec!["inp".to_string(), "inn".into()])
            } else {
                (&self.upper.cell, vec!["inp".to_string(), "inn".into(), self.node(k - 1)])
            };
            nets.push(self.node(k));
            nets.push("gnd".into());
            devices.push(Device::Instance {
                name: format!("{k}"),
                cell: cell.clone(),
                nets,
            });
        }
        for k in 1..self.stages {
            for d in self.storage_at(k).netlist().devices {
                devices.push(d.renamed(&format!("s{k}_")));
            }
        }
        for d in self.reservoir.netlist().devices {
            devices.push(d.renamed("r_"));
        }
        let top = Subckt {
            name: self.cell.clone(),
            ports: self.ports(),
            devices,
        };
        vec![self.first.netlist(), self.upper.netlist(), top]
    }

    pub fn netlist(&self) -> Subckt {
        self.subckts().pop().expect("the ladder")
    }

    /// Offset of stage k (1 to N) from its own coordinates.
    fn stage_dx(&self, k: u32) -> i64 {
        let width = self.first.layout().bbox().expect("shapes").width();
        (k as i64 - 1) * (width + STAGE_GAP)
    }

    pub fn layout(&self) -> Cell {
        self.draw().expect("a ladder checked when its description was read")
    }

    /// The ladder's cell, or the reason why the second row can't be routed.
    pub fn draw(&self) -> Result<Cell, String> {
        let first = self.first.layout();
        let upper = self.upper.layout();
        let (fb, ub) = (first.bbox().expect("shapes"), upper.bbox().expect("shapes"));
        if (fb.width(), fb.height()) != (ub.width(), ub.height()) {
            return Err("the first and upper stages differ in size".into());
        }
        let n = self.stages;
        let stage = |k: u32| if k == 1 { &first } else { &upper };
        let port = |k: u32, name: &str| stage(k).port(name).expect("stage port").rect.shift(self.stage_dx(k), 0);
        let bbox = |k: u32| fb.shift(self.stage_dx(k), 0);

        let mut cell = Cell::new(&self.cell);
        for k in 1..=n {
            cell.merge(stage(k), self.stage_dx(k), 0);
        }

        // drive buses bridged across each gap, and the drive sheets joined there in met3; the
        // port stands on the join nearest the middle of the row
        let sheets = |k: u32| -> Vec<(String, Rect)> {
            let own = if k == 1 { self.first.pump.sheets() } else { self.upper.pump.sheets() };
            own.into_iter().map(|(n, r)| (n, r.shift(self.stage_dx(k), 0))).collect()
        };
        for net in ["inp", "inn"] {
            let mut joins = Vec::new();
            for k in 1..n {
                let bus = port(k, net);
                cell.add(Layer::Met2, Rect::new(bbox(k).x1 - WIRE, bus.y0, bbox(k + 1).x0 + WIRE, bus.y1));
                let find = |k: u32| sheets(k).into_iter().find(|(s, _)| s == net).map(|(_, r)| r);
                if let (Some(l), Some(r)) = (find(k), find(k + 1)) {
                    joins.push(join_sheets(&mut cell, net, &l, &r)?);
                }
            }
            match joins.get(joins.len() / 2) {
                Some(join) if joins.len() + 1 == n as usize => cell.add_port(net, Layer::Met3, *join),
                _ => cell.add_port(net, Layer::Met2, port(1, net)),
            }
        }

        // tracks of the routing channel, from the top: gnd, n1 .. n(N-1), out
        let mut channel = Channel::new((0..=n).map(|k| if k == 0 { "gnd".into() } else { self.node(k) }).collect(), fb.y0);
        let track_y = |k: u32| channel.y(k as usize);
        let mut verticals: Vec<(String, Vertical)> = Vec::new();

        // interstage nodes, met2 at the rail heights, down at the middle of each gap
        for k in 1..n {
            let (vh, vl) = (port(k, "vh"), port(k + 1, "vl"));
            let x = (bbox(k).x1 + bbox(k + 1).x0) / 2;
            cell.add(Layer::Met2, Rect::new(vh.x1 - WIRE, vh.y0, x + WIRE / 2, vh.y1));
            cell.add(Layer::Met2, Rect::new(x - WIRE / 2, vl.y0, vl.x0 + WIRE, vl.y1));
            let top = vh.y1.max(vl.y1);
            verticals.push((self.node(k), Vertical { x, y0: track_y(k), y1: top }));
        }

        // out, run to the right of the last stage's PMOS rail
        let vh = port(n, "vh");
        let x_out = vh.x1 + OUT_RUN;
        cell.add(Layer::Met2, Rect::new(vh.x1 - WIRE, vh.y0, x_out + WIRE / 2, vh.y1));
        verticals.push(("out".into(), Vertical { x: x_out, y0: track_y(n), y1: vh.y1 }));

        // gnd: the first stage's NMOS rail, run out to the left, and each guard ring's pad
        let pads: Vec<Rect> = (2..=n).map(|k| port(k, "gnd")).collect();
        verticals.push(channel.ground(&mut cell, port(1, "gnd"), &pads));

        // second row, left to right: the storage of each node, then the reservoir
        let mut row: Vec<Cell> = (1..n).map(|k| self.storage_at(k).layout()).collect();
        row.push(self.reservoir.layout());
        let row_top = channel.bottom();
        let mut placed = None;
        for nudge in 0..=NUDGES {
            let mut x = fb.x0;
            let mut offsets = Vec::new();
            let mut drops = Vec::new();
            for (i, part) in row.iter().enumerate() {
                let b = part.bbox().expect("shapes");
                if i + 1 == row.len() {
                    x += nudge * NUDGE;
                }
                let (dx, dy) = (x - b.x0, row_top - b.y1);
                for port in &part.ports {
                    drops.push(channel.drop(&port.name, port.rect.shift(dx, dy)));
                }
                offsets.push((dx, dy));
                x += b.width() + ROW_SPACE;
            }
            let mut all = verticals.clone();
            all.extend(drops.iter().cloned());
            if clear(&all) {
                placed = Some((offsets, all));
                break;
            }
        }
        let Some((offsets, all)) = placed else {
            return Err("no placement of the second row keeps the channel's verticals apart".into());
        };
        for (part, (dx, dy)) in row.iter().zip(&offsets) {
            cell.merge(part, *dx, *dy);
        }

        channel.draw(&mut cell, &all)?;
        Ok(cell)
    }
}

/// The routing channel under a row of stages: met1 tracks of the named nets, from the top,
/// fed by met2 verticals.
pub(crate) struct Channel {
    nets: Vec<String>,
    top: i64,
    spans: Vec<(i64, i64)>,
}

impl Channel {
    /// A channel whose top edge keeps its clearance from `top`, the lowest edge of the stages.
    pub(crate) fn new(nets: Vec<String>, top: i64) -> Channel {
        let spans = vec![(i64::MAX, i64::MIN); nets.len()];
        Channel { nets, top, spans }
    }

    pub(crate) fn y(&self, t: usize) -> i64 {
        self.top - CHANNEL_CLEAR - WIRE - t as i64 * (WIRE + TRACK_SPACE)
    }

    pub(crate) fn track(&self, net: &str) -> usize {
        self.nets.iter().position(|n| n == net).expect("channel net")
    }

    /// The top of the row under the channel.
    pub(crate) fn bottom(&self) -> i64 {
        self.y(self.nets.len() - 1) - CHANNEL_CLEAR
    }

    fn widen(&mut self, t: usize, x: i64) {
        let span = &mut self.spans[t];
        *span = (span.0.min(x - WIRE / 2), span.1.max(x + WIRE / 2));
    }

    /// A vertical from a port below the channel up to its net's track.
    pub(crate) fn drop(&self, net: &str, port: Rect) -> (String, Vertical) {
        let v = Vertical { x: (port.x0 + port.x1) / 2, y0: port.y0, y1: self.y(self.track(net)) + WIRE };
        (net.to_string(), v)
    }

    /// gnd of the stage row: the first stage's NMOS rail run out to the left to a vertical, which
    /// is returned, and each guard pad straight down to the gnd track in met1.
    pub(crate) fn ground(&mut self, cell: &mut Cell, rail: Rect, pads: &[Rect]) -> (String, Vertical) {
        let x_gnd = rail.x0 - GND_RUN;
        cell.add(Layer::Met2, Rect::new(x_gnd - WIRE / 2, rail.y0, rail.x0 + WIRE, rail.y1));
        let t = self.track("gnd");
        for pad in pads {
            let x = ((pad.x0 + pad.x1) / 2).div_euclid(tech::GRID) * tech::GRID;
            cell.add(Layer::Met1, Rect::new(x - WIRE / 2, self.y(t), x + WIRE / 2, pad.y1));
            self.widen(t, x);
        }
        ("gnd".into(), Vertical { x: x_gnd, y0: self.y(t), y1: rail.y1 })
    }

    /// The verticals in met2, each joined to its track by via1, then the tracks over their
    /// span, with gnd and out labelled as the ladder's ports.
    pub(crate) fn draw(&mut self, cell: &mut Cell, verticals: &[(String, Vertical)]) -> Result<(), String> {
        for (net, v) in verticals {
            let t = self.track(net);
            let y = self.y(t);
            cell.add(Layer::Met2, Rect::new(v.x - WIRE / 2, v.y0.min(y), v.x + WIRE / 2, v.y1.max(y + WIRE)));
            via_pair(cell, v.x, y + WIRE / 2);
            self.widen(t, v.x);
        }
        for (t, (x0, x1)) in self.spans.iter().enumerate() {
            let net = &self.nets[t];
            if x0 > x1 {
                return Err(format!("nothing reaches the channel's track of {net}"));
            }
            let y = self.y(t);
            let r = Rect::new(*x0, y, *x1, y + WIRE);
            cell.add(Layer::Met1, r);
            if net == "gnd" || net == "out" {
                cell.add_port(net, Layer::Met1, r);
            }
        }
        Ok(())
    }
}

/// Whether the met2 verticals of different nets keep their spacing.
pub(crate) fn clear(verticals: &[(String, Vertical)]) -> bool {
    for (i, (net_a, a)) in verticals.iter().enumerate() {
        for (net_b, b) in &verticals[i + 1..] {
            if net_a == net_b {
                continue;
            }
            let apart_x = (a.x - b.x).abs() >= WIRE + tech::M2_SPACE;
            let apart_y = a.y1 + tech::M2_SPACE <= b.y0 || b.y1 + tech::M2_SPACE <= a.y0;
            if !apart_x && !apart_y {
                return false;
            }
        }
    }
    true
}
