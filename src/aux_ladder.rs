//! The tiler of the auxiliary-path ladders: the split stages in a row, and under a routing
//! channel a second row with the output reservoir and the plain last stage.
//!
//! The split stages keep their split halves beside their pumps, as signed off on their own.
//! They stand in one row, aligned on their drive buses, which are bridged across each gap.
//! In the gap after stage k, two met1 jogs join its output halves vha and vhb to the lower
//! rails vla and vlb of stage k+1. The plain last stage stands in the second row, mirrored
//! so that its guard ring's pad faces the channel, with the reservoir on its left. The
//! channel carries gnd, the drive lines, the last split stage's two halves and out, in met1
//! tracks, fed by met2 verticals: from the right side of the last split stage, from the
//! left side of the last stage, and from the reservoir's port band.
//!
//! The drive lines run on the met3 sheets of the capacitor rows, joined from stage to stage,
//! and two met3 straps on the right join the stage row's sheets to the last stage's. The
//! ports stand on those straps.

use crate::geom::{snap_up, Cell, Rect};
use crate::ladder::{clear, Channel, Vertical, TRACK_SPACE, WIRE};
use crate::netlist::{Device, Subckt};
use crate::prim::mim::join_sheets;
use crate::prim::stack::StackSpec;
use crate::split::SplitStageSpec;
use crate::stage::via_pair;
use crate::tech::{self, Layer};

#[derive(Clone, Debug, PartialEq)]
pub struct AuxLadderSpec {
    pub cell: String,
    pub stages: u32,
    /// Stage 1, its NMOS on the substrate.
    pub first: SplitStageSpec,
    /// Stages 2 to N-1; none in a ladder of two stages.
    pub upper: Option<SplitStageSpec>,
    /// Stage N, which feeds out.
    pub last: SplitStageSpec,
    /// Output reservoir from out to gnd.
    pub reservoir: StackSpec,
}

// the gap between split stages: clearance, two jogs a pitch apart, clearance
const JOG_CLEAR: i64 = 1000;
const PITCH: i64 = WIRE + TRACK_SPACE;
const LINK_GAP: i64 = 2 * JOG_CLEAR + WIRE + PITCH;
// from a stage's edge to the nearest vertical beside it, and from the reservoir to the last
// stage's verticals
const SIDE_CLEAR: i64 = 1000;
const ROW_SPACE: i64 = 1000;
// the met1 stub from the last stage's guard pad to the via that lifts it to met2
const PAD_STUB: i64 = 1500;
const NUDGE: i64 = 5000;
const NUDGES: i64 = 40;
// width of the met3 drive straps, about 0.05 ohm a square
const STRAP: i64 = 8000;

impl AuxLadderSpec {
    /// The output halves of split stage k (1 to N-1): its vha and vhb.
    pub fn halves(&self, k: u32) -> [String; 2] {
        [format!("h{k}a"), format!("h{k}b")]
    }

    pub fn ports(&self) -> Vec<String> {
        ["inp", "inn", "out", "gnd"].iter().map(|p| p.to_string()).collect()
    }

    fn stage(&self, k: u32) -> &SplitStageSpec {
        match k {
            1 => &self.first,
            k if k == self.stages => &self.last,
            _ => self.upper.as_ref().expect("an upper stage in a ladder of three or more"),
        }
    }

    /// The ladder's net on each port of stage k.
    fn net_of(&self, k: u32, port: &str) -> String {
        match port {
            "vla" => self.halves(k - 1)[0].clone(),
            "vlb" => self.halves(k - 1)[1].clone(),
            "vha" => self.halves(k)[0].clone(),
            "vhb" => self.halves(k)[1].clone(),
            other => other.to_string(),
        }
    }

    /// The stage subcircuits, then the ladder.
    pub fn subckts(&self) -> Vec<Subckt> {
        let mut devices = Vec::new();
        for k in 1..=self.stages {
            let stage = self.stage(k);
            devices.push(Device::Instance {
                name: format!("{k}"),
                cell: stage.cell.clone(),
                nets: stage.ports().iter().map(|p| self.net_of(k, p)).collect(),
            });
        }
        for d in self.reservoir.netlist().devices {
            devices.push(d.renamed("r_"));
        }
        let top = Subckt {
            name: self.cell.clone(),
            ports: self.ports(),
            devices,
        };
        let mut subckts = vec![self.first.netlist()];
        if let Some(upper) = &self.upper {
            subckts.push(upper.netlist());
        }
        subckts.push(self.last.netlist());
        subckts.push(top);
        subckts
    }

    pub fn netlist(&self) -> Subckt {
        self.subckts().pop().expect("the ladder")
    }

    pub fn layout(&self) -> Cell {
        self.draw().expect("a ladder checked when its description was read")
    }

    /// The ladder's cell, or the reason why it can't be routed.
    pub fn draw(&self) -> Result<Cell, String> {
        let n = self.stages;
        let top_n = n - 1;
        let (first, first_sheets) = self.first.drawn()?;
        let (upper, upper_sheets) = match &self.upper {
            Some(u) => {
                let (c, s) = u.drawn()?;
                (Some(c), s)
            }
            None => (None, Vec::new()),
        };
        let (last, last_sheets) = self.last.drawn()?;
        let last = last.mirrored_y();
        let last_sheets: Vec<(String, Rect)> = last_sheets.into_iter().map(|(n, r)| (n, r.mirrored_y())).collect();
        let split_cell = |k: u32| if k == 1 { &first } else { upper.as_ref().expect("upper stage") };
        let bus = |c: &Cell, net: &str| c.port(net).expect("drive bus").rect;
        if let Some(u) = &upper {
            let (fb, ub) = (first.bbox().expect("shapes"), u.bbox().expect("shapes"));
            if fb.width() != ub.width() || bus(&first, "inp").y0 - fb.y0 != bus(u, "inp").y0 - ub.y0 {
                return Err("the split first and upper stages differ in width or in the height of their drive buses".into());
            }
        }

        // the split stages in a row, each shifted so that its inp bus starts at y = 0
        let mut shifts = Vec::new();
        let mut x = 0;
        for k in 1..=top_n {
            let c = split_cell(k);
            let b = c.bbox().expect("shapes");
            shifts.push((x - b.x0, -bus(c, "inp").y0));
            x += b.width() + LINK_GAP;
        }
        let shift = |k: u32| shifts[k as usize - 1];
        let port = |k: u32, name: &str| {
            let (dx, dy) = shift(k);
            split_cell(k).port(name).expect("stage port").rect.shift(dx, dy)
        };
        let bbox = |k: u32| {
            let (dx, dy) = shift(k);
            split_cell(k).bbox().expect("shapes").shift(dx, dy)
        };

        let mut cell = Cell::new(&self.cell);
        for k in 1..=top_n {
            let (dx, dy) = shift(k);
            cell.merge(split_cell(k), dx, dy);
        }
        let sheets = |k: u32| -> Vec<(String, Rect)> {
            let (dx, dy) = shift(k);
            let own = if k == 1 { &first_sheets } else { &upper_sheets };
            own.iter().map(|(n, r)| (n.clone(), r.shift(dx, dy))).collect()
        };
        let sheet = |k: u32, net: &str, rightmost: bool| -> Option<Rect> {
            let own: Vec<Rect> = sheets(k).into_iter().filter(|(n, _)| n == net).map(|(_, r)| r).collect();
            if rightmost {
                own.last().copied()
            } else {
                own.first().copied()
            }
        };
        for net in ["inp", "inn"] {
            for k in 1..top_n {
                let b = port(k + 1, net);
                cell.add(Layer::Met2, Rect::new(bbox(k).x1 - WIRE, b.y0, bbox(k + 1).x0 + WIRE, b.y1));
                // the drive sheets of neighbouring stages joined across the gap
                if let (Some(l), Some(r)) = (sheet(k, net, true), sheet(k + 1, net, false)) {
                    join_sheets(&mut cell, net, &l, &r).map_err(|e| format!("stages {k} and {}: {e}", k + 1))?;
                }
            }
        }

        // the halves of stage k down to the lower rails of stage k+1, by two met1 jogs in the gap
        for k in 1..top_n {
            let (a, b) = (port(k, "vha"), port(k, "vhb"));
            let (la, lb) = (port(k + 1, "vla"), port(k + 1, "vlb"));
            let x_in = bbox(k).x1 + JOG_CLEAR + WIRE / 2;
            let x_out = x_in + PITCH;
            // the half that takes the outer jog runs over the inner jog on its own height, and
            // the inner half's lower stub runs under the outer jog; the two must not meet
            let apart = |p: &Rect, q: &Rect| p.y1 + tech::M2_SPACE <= q.y0 || q.y1 + tech::M2_SPACE <= p.y0;
            let order = if apart(&b, &la) {
                [(a, la, x_in), (b, lb, x_out)]
            } else if apart(&a, &lb) {
                [(b, lb, x_in), (a, la, x_out)]
            } else {
                return Err(format!("the halves of stage {k} and the lower rails of stage {} are too near in height to be jogged", k + 1));
            };
            for (from, to, x) in order {
                cell.add(Layer::Met2, Rect::new(from.x1 - WIRE, from.y0, x + WIRE / 2, from.y1));
                cell.add(Layer::Met2, Rect::new(x - WIRE / 2, to.y0, to.x0 + WIRE, to.y1));
                let (y0, y1) = (from.y0.min(to.y0), from.y1.max(to.y1));
                cell.add(Layer::Met1, Rect::new(x - WIRE / 2, y0, x + WIRE / 2, y1));
                via_pair(&mut cell, x, (from.y0 + from.y1) / 2);
                via_pair(&mut cell, x, (to.y0 + to.y1) / 2);
            }
        }

        // tracks of the channel, from the top
        let [ha, hb] = self.halves(top_n);
        let nets = ["gnd".to_string(), "inp".into(), "inn".into(), ha.clone(), hb.clone(), "out".into()];
        let top_y0 = (1..=top_n).map(|k| bbox(k).y0).min().expect("a split stage");
        let mut channel = Channel::new(nets.to_vec(), top_y0);
        let mut verticals: Vec<(String, Vertical)> = Vec::new();

        // from the right side of the last split stage, the lowest port nearest; a half's stub
        // leaves the end of its track, a drive bus's the stage's edge
        let right = bbox(top_n).x1;
        let (vha, vhb) = (port(top_n, "vha"), port(top_n, "vhb"));
        let mut side = vec![
            (ha.clone(), vha, vha.x1),
            (hb.clone(), vhb, vhb.x1),
            ("inp".to_string(), port(top_n, "inp"), right),
            ("inn".to_string(), port(top_n, "inn"), right),
        ];
        side.sort_by_key(|(_, r, _)| r.y0);
        for (i, (net, r, from)) in side.iter().enumerate() {
            let x = right + SIDE_CLEAR + WIRE / 2 + i as i64 * PITCH;
            cell.add(Layer::Met2, Rect::new(from - WIRE, r.y0, x + WIRE / 2, r.y1));
            verticals.push((net.clone(), Vertical { x, y0: channel.y(channel.track(net)), y1: r.y1 }));
        }

        // gnd of the split stages
        let pads: Vec<Rect> = (2..=top_n).map(|k| port(k, "gnd")).collect();
        verticals.push(channel.ground(&mut cell, port(1, "gnd"), &pads));

        // second row: the reservoir, the last stage's verticals, the last stage
        let reservoir = self.reservoir.layout();
        let rb = reservoir.bbox().expect("shapes");
        let lb = last.bbox().expect("shapes");
        let side_nets = ["vla", "vlb", "out", "inp", "inn"];
        let row_top = channel.bottom();
        let row_width = rb.width() + ROW_SPACE + side_nets.len() as i64 * PITCH + SIDE_CLEAR + lb.width();
        let row_x0 = (right - row_width).max(0);
        let mut placed = None;
        for nudge in 0..=NUDGES {
            let rx = row_x0 + nudge * NUDGE;
            let (res_dx, res_dy) = (rx - rb.x0, row_top - rb.y1);
            let last_x0 = rx + rb.width() + ROW_SPACE + side_nets.len() as i64 * PITCH + SIDE_CLEAR;
            let (last_dx, last_dy) = (last_x0 - lb.x0, row_top - lb.y1);
            let mut all = verticals.clone();
            let mut stubs = Vec::new();
            for p in &reservoir.ports {
                all.push(channel.drop(&p.name, p.rect.shift(res_dx, res_dy)));
            }
            // the last stage's ports on its left side, the nearest to the channel nearest
            let mut side: Vec<(String, Rect)> = side_nets
                .iter()
                .map(|p| (self.net_of(n, p), last.port(p).expect("stage port").rect.shift(last_dx, last_dy)))
                .collect();
            side.sort_by_key(|(_, r)| -r.y1);
            for (i, (net, r)) in side.iter().enumerate() {
                let x = last_x0 - SIDE_CLEAR - WIRE / 2 - i as i64 * PITCH;
                stubs.push(Rect::new(x - WIRE / 2, r.y0, r.x0 + WIRE, r.y1));
                all.push((net.clone(), Vertical { x, y0: r.y0, y1: channel.y(channel.track(net)) + WIRE }));
            }
            // the last stage's guard pad, lifted to met2 and up to the gnd track
            let pad = last.port("gnd").expect("guard pad").rect.shift(last_dx, last_dy);
            let px = ((pad.x0 + pad.x1) / 2).div_euclid(tech::GRID) * tech::GRID;
            all.push(("gnd".into(), Vertical { x: px, y0: pad.y1 + PAD_STUB - WIRE, y1: channel.y(channel.track("gnd")) + WIRE }));
            if clear(&all) {
                placed = Some((res_dx, res_dy, last_dx, last_dy, stubs, pad, px, all));
                break;
            }
        }
        let Some((res_dx, res_dy, last_dx, last_dy, stubs, pad, px, all)) = placed else {
            return Err("no placement of the second row keeps the channel's verticals apart".into());
        };
        cell.merge(&reservoir, res_dx, res_dy);
        cell.merge(&last, last_dx, last_dy);
        for stub in stubs {
            cell.add(Layer::Met2, stub);
        }
        cell.add(Layer::Met1, Rect::new(px - WIRE / 2, pad.y0, px + WIRE / 2, pad.y1 + PAD_STUB));
        via_pair(&mut cell, px, pad.y1 + PAD_STUB - WIRE / 2);

        channel.draw(&mut cell, &all)?;

        // the drive enters on the right: inp runs under the stage row's inp sheet to the right
        // end of the last stage's and drops onto it, and inn runs round the right end of both
        let low = |net: &str| last_sheets.iter().find(|(n, _)| n == net).map(|(_, r)| r.shift(last_dx, last_dy));
        let (Some(top_inp), Some(top_inn), Some(low_inp), Some(low_inn)) =
            (sheet(top_n, "inp", true), sheet(top_n, "inn", true), low("inp"), low("inn"))
        else {
            return Err("the drive straps need a met3 sheet of each drive net in the last split stage and in the last stage (placement rows)".into());
        };
        if !(top_inn.y0 > top_inp.y1 && low_inp.y0 > low_inn.y1) {
            return Err("the drive straps need inn above inp in the stage row and inp above inn in the last stage".into());
        }
        let run = Rect::new(top_inp.x1.min(low_inp.x1) - STRAP, top_inp.y0 - STRAP, top_inp.x1.max(low_inp.x1), top_inp.y0);
        let inp_strap = Rect::new(low_inp.x1 - STRAP, low_inp.y1, low_inp.x1, run.y0);
        if inp_strap.y1 <= inp_strap.y0 || run.y0 < row_top + tech::CAPM_TO_M3_MAGIC {
            return Err("the inp strap does not fit between the stage row and the second row".into());
        }
        cell.add(Layer::Met3, run);
        cell.add(Layer::Met3, inp_strap);
        cell.add_port("inp", Layer::Met3, inp_strap);

        let x2 = snap_up(top_inn.x1.max(run.x1) + tech::CAPM_TO_M3_MAGIC);
        let inn_strap = Rect::new(x2, low_inn.y0, x2 + STRAP, top_inn.y1);
        cell.add(Layer::Met3, Rect::new(top_inn.x1, top_inn.y1 - STRAP, x2, top_inn.y1));
        cell.add(Layer::Met3, inn_strap);
        cell.add(Layer::Met3, Rect::new(low_inn.x1, low_inn.y0, x2, low_inn.y0 + STRAP));
        cell.add_port("inn", Layer::Met3, inn_strap);
        Ok(cell)
    }
}
