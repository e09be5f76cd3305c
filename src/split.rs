//! The stages of the auxiliary-path ladder: the split first stage, the split upper stage and
//! the plain last stage.
//!
//! The switches stand in one row, each device in an array of its own, grouped by the well
//! that holds them. Every strap and rail that leaves its array rises in met1 to a met2 track
//! of its net in a band above the row, and the tracks of a, b, vha and vhb rise on to their
//! buses in the channels of the pump array and of the split array, which stand side by side
//! over the row.

use crate::geom::{Cell, Rect};
use crate::netlist::{Device, Subckt};
use crate::prim::device::{MosSize, Nets};
use crate::prim::mim::{join_sheets, MimSpec};
use crate::prim::mos::{MosArray, Route};
use crate::prim::pair::PairSpec;
use crate::stage::{guarded_deep_well, via_pair, HOLE_CLEAR, RISER_CLEAR, RISER_W};
use crate::tech::{self, Layer};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum SplitKind {
    First,
    Upper,
    Last,
}

impl SplitKind {
    pub fn name(self) -> &'static str {
        match self {
            SplitKind::First => "split_stage_first",
            SplitKind::Upper => "split_stage_upper",
            SplitKind::Last => "plain_stage_last",
        }
    }

    /// Every net of the stage.
    pub fn nets(self) -> &'static [&'static str] {
        match self {
            SplitKind::First => &["inp", "inn", "a", "b", "vha", "vhb", "nwa", "nwb", "gnd"],
            SplitKind::Upper => &["inp", "inn", "a", "b", "vla", "vlb", "vha", "vhb", "nwa", "nwb", "dnw", "gnd"],
            SplitKind::Last => &["inp", "inn", "a", "b", "vla", "vlb", "out", "dnw", "gnd"],
        }
    }

    pub fn ports(self) -> Vec<String> {
        let ports: &[&str] = match self {
            SplitKind::First => &["inp", "inn", "vha", "vhb", "gnd"],
            SplitKind::Upper => &["inp", "inn", "vla", "vlb", "vha", "vhb", "gnd"],
            SplitKind::Last => &["inp", "inn", "vla", "vlb", "out", "gnd"],
        };
        ports.iter().map(|p| p.to_string()).collect()
    }

    /// Whether the NMOS sit in a deep n-well held by a selector pair.
    pub fn deep(self) -> bool {
        self != SplitKind::First
    }

    /// Whether the stage has split halves, each with its own n-well and selectors.
    pub fn split(self) -> bool {
        self != SplitKind::Last
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct SplitStageSpec {
    pub cell: String,
    pub kind: SplitKind,
    /// mn1 and mn2: a pair on the substrate in the first stage, else each alone in its p-well.
    pub nmos: MosSize,
    /// mp1 and mp2: each alone in its half's n-well, or a pair on out in the last stage.
    pub pmos: MosSize,
    pub aux: MosSize,
    /// The selectors of each split n-well.
    pub selector: Option<MosSize>,
    /// The selectors of the deep n-well.
    pub deep_selector: Option<MosSize>,
    pub pump: MimSpec,
    /// Cs1a (vhb to inp) and Cs1b (vha to inn).
    pub split: Option<MimSpec>,
}

// NMOS taps to the n-well of the PMOS in the first stage
const SUBSTRATE_GAP: i64 = 1500;
const NWELL_SPACE: i64 = 1270; // nwell.2a
const TRACK_W: i64 = 600;
const TRACK_SPACE: i64 = 500;
const BAND_CLEAR: i64 = 1000;
const BUS_CLEAR: i64 = 1500;
// between the pump and the split array: met3 plates keep capm.2b and Magic's capm.11
const ARRAY_GAP: i64 = 3000;
const SEARCH_STEP: i64 = 500;

fn mos(name: &str, size: &MosSize, drain: &str, gate: &str, source: &str, body: &str) -> Device {
    Device::Mos {
        name: name.into(),
        model: size.polarity.model().into(),
        drain: drain.into(),
        gate: gate.into(),
        source: source.into(),
        body: body.into(),
        w_nm: size.width(),
        l_nm: size.l,
        fingers: size.fingers,
        diffusion: None,
    }
}

/// An array of the switch row with the nets that leave it for the band.
struct Block {
    cell: Cell,
    /// The top strap, which rises straight up.
    top: Option<(String, Rect)>,
    /// The bottom strap, run out to a riser on the left.
    bottom: Option<(String, Rect)>,
    /// The rail track, run out to a riser on the right.
    rail: Option<(String, Rect)>,
}

impl Block {
    /// A strap or the rail leaves the array where its net has a track in the band.
    fn new(array: &MosArray, name: &str, tracks: &[&str]) -> Block {
        let cell = array.draw(name);
        let leaves = |net: &str, route: Route, layer: Layer| {
            let used = route == Route::Rail || array.gates.contains(&route) || array.columns.contains(&route);
            if !used || !tracks.contains(&net) {
                return None;
            }
            let port = cell.ports.iter().find(|p| p.name == net && p.layer == layer).expect("array port");
            Some((net.to_string(), port.rect))
        };
        let top = leaves(&array.top_net, Route::Top, Layer::Met1);
        let bottom = leaves(&array.bottom_net, Route::Bottom, Layer::Met1);
        let rail = leaves(&array.rail_net, Route::Rail, Layer::Met2);
        Block { cell, top, bottom, rail }
    }

    fn bbox(&self) -> Rect {
        self.cell.bbox().expect("shapes")
    }

    fn slots_left(&self) -> i64 {
        self.bottom.is_some() as i64
    }

    fn slots_right(&self) -> i64 {
        self.rail.is_some() as i64
    }
}

struct Part {
    table: &'static str,
    name: String,
    array: MosArray,
}

#[derive(Clone, Copy, PartialEq, Eq)]
enum Well {
    Substrate,
    Deep,
    Nwell,
}

struct Group {
    well: Well,
    blocks: Vec<Block>,
}

/// A met1 riser, from its start up to the track of its net or further to a bus.
#[derive(Clone, Debug)]
struct Riser {
    net: String,
    x: i64,
    y0: i64,
    y1: i64,
}

fn gap_for(slots: i64) -> i64 {
    RISER_CLEAR + slots * (RISER_W + RISER_CLEAR)
}

// a riser on another of its own net shares its vias; near one, the vias would crowd
fn clear(risers: &[Riser], candidate: &Riser) -> bool {
    risers.iter().all(|r| {
        (r.net == candidate.net && r.x == candidate.x)
            || (r.x - candidate.x).abs() >= RISER_W + tech::M1_SPACE
            || r.y1 + tech::M1_SPACE <= candidate.y0
            || candidate.y1 + tech::M1_SPACE <= r.y0
    })
}

impl SplitStageSpec {
    pub fn ports(&self) -> Vec<String> {
        self.kind.ports()
    }

    pub fn netlist(&self) -> Subckt {
        let (n, p, a) = (&self.nmos, &self.pmos, &self.aux);
        let mut devices = Vec::new();
        let (vla, vlb) = if self.kind.deep() { ("vla", "vlb") } else { ("gnd", "gnd") };
        devices.push(mos("mn1", n, "a", "b", vla, vla));
        devices.push(mos("mn2", n, "b", "a", vlb, vlb));
        if self.kind.split() {
            devices.push(mos("mp1", p, "a", "b", "vha", "nwa"));
            devices.push(mos("mp2", p, "b", "a", "vhb", "nwb"));
            devices.push(mos("pa1", a, "vha", "vha", "a", "nwa"));
            devices.push(mos("pa2", a, "vhb", "vhb", "b", "nwb"));
        } else {
            devices.push(mos("mp1", p, "a", "b", "out", "out"));
            devices.push(mos("mp2", p, "b", "a", "out", "out"));
            devices.push(mos("pa1", a, "out", "out", "a", "out"));
            devices.push(mos("pa2", a, "out", "out", "b", "out"));
        }
        if let Some(s) = &self.selector {
            devices.push(mos("sa1", s, "nwa", "vha", "a", "nwa"));
            devices.push(mos("sa2", s, "nwa", "a", "vha", "nwa"));
            devices.push(mos("sb1", s, "nwb", "vhb", "b", "nwb"));
            devices.push(mos("sb2", s, "nwb", "b", "vhb", "nwb"));
        }
        if let Some(s) = &self.deep_selector {
            devices.push(mos("sd1", s, "dnw", "vlb", "vla", "dnw"));
            devices.push(mos("sd2", s, "dnw", "vla", "vlb", "dnw"));
        }
        let groups = self.arrays();
        let arrays: Vec<&MosArray> = groups.iter().flat_map(|(_, parts)| parts.iter().map(|p| &p.array)).collect();
        crate::netlist::attach_diffusion(&mut devices, &arrays);
        devices.extend(self.pump.netlist().devices);
        if let Some(split) = &self.split {
            for d in split.netlist().devices {
                if let Device::Mim { name, model, top, bottom, w_nm, l_nm } = d {
                    devices.push(Device::Mim {
                        name: name.replacen('c', "s1", 1),
                        model,
                        top,
                        bottom,
                        w_nm,
                        l_nm,
                    });
                }
            }
        }
        Subckt {
            name: self.cell.clone(),
            ports: self.ports(),
            devices,
        }
    }

    fn pair(&self, size: &MosSize, rail: &str) -> PairSpec {
        PairSpec {
            cell: format!("{}_{rail}_pair", self.cell),
            polarity: size.polarity,
            l: size.l,
            finger_w: size.finger_w,
            fingers: size.fingers,
            dummies: size.dummies,
            placement: size.placement.expect("a pair's placement"),
            rail: rail.into(),
            body: rail.into(),
        }
    }

    /// The arrays of the switch row, left to right, grouped by well, each with the table that
    /// sizes it.
    fn arrays(&self) -> Vec<(Well, Vec<Part>)> {
        let name = |part: &str| format!("{}_{part}", self.cell);
        let mut groups = Vec::new();

        // nmos
        if self.kind.deep() {
            let n = &self.nmos;
            let nets = |top, bottom, rail| Nets { top, bottom, rail, body: rail };
            let mn1 = n.single(Route::Top, Route::Bottom, nets("b", "a", "vla"));
            let mn2 = n.single(Route::Top, Route::Bottom, nets("a", "b", "vlb"));
            let s = self.deep_selector.as_ref().expect("deep n-well selectors");
            let sd = s.selector_pair(Nets { top: "vlb", bottom: "vla", rail: "dnw", body: "dnw" });
            groups.push((
                Well::Deep,
                vec![
                    Part { table: "nmos", name: name("mn1"), array: mn1 },
                    Part { table: "dnwell", name: name("sd"), array: sd },
                    Part { table: "nmos", name: name("mn2"), array: mn2 },
                ],
            ));
        } else {
            let pair = self.pair(&self.nmos, "gnd").array();
            groups.push((Well::Substrate, vec![Part { table: "nmos", name: name("mn"), array: pair }]));
        }

        // pmos
        let (p, a) = (&self.pmos, &self.aux);
        if let Some(s) = &self.selector {
            let half = |x: &str, y: &str, vh: &'static str, well: &'static str| {
                let main = p.single(Route::Top, Route::Bottom, Nets { top: y, bottom: x, rail: vh, body: well });
                let aux = a.single(Route::Top, Route::Top, Nets { top: vh, bottom: vh, rail: x, body: well });
                let sel = s.selector_pair(Nets { top: vh, bottom: x, rail: well, body: well });
                (main, aux, sel)
            };
            let (mp1, pa1, sa) = half("a", "b", "vha", "nwa");
            let (mp2, pa2, sb) = half("b", "a", "vhb", "nwb");
            groups.push((
                Well::Nwell,
                vec![
                    Part { table: "pmos", name: name("mp1"), array: mp1 },
                    Part { table: "aux", name: name("pa1"), array: pa1 },
                    Part { table: "selector", name: name("sa"), array: sa },
                ],
            ));
            groups.push((
                Well::Nwell,
                vec![
                    Part { table: "selector", name: name("sb"), array: sb },
                    Part { table: "aux", name: name("pa2"), array: pa2 },
                    Part { table: "pmos", name: name("mp2"), array: mp2 },
                ],
            ));
        } else {
            let pair = self.pair(p, "out").array();
            let aux = |x: &str| a.single(Route::Top, Route::Top, Nets { top: "out", bottom: "out", rail: x, body: "out" });
            groups.push((
                Well::Nwell,
                vec![
                    Part { table: "pmos", name: name("mp"), array: pair },
                    Part { table: "aux", name: name("pa1"), array: aux("a") },
                    Part { table: "aux", name: name("pa2"), array: aux("b") },
                ],
            ));
        }
        groups
    }

    /// Whether every array can be drawn; if not, the table that sizes it and the reason.
    pub fn check_arrays(&self) -> Result<(), (&'static str, String)> {
        for (_, parts) in self.arrays() {
            for part in parts {
                part.array.try_draw(&part.name).map_err(|reason| (part.table, reason))?;
            }
        }
        Ok(())
    }

    fn groups(&self) -> Vec<Group> {
        self.arrays()
            .into_iter()
            .map(|(well, parts)| Group {
                well,
                blocks: parts
                    .iter()
                    .map(|p| Block::new(&p.array, &p.name, self.track_nets()))
                    .collect(),
            })
            .collect()
    }

    /// The switch row with its wells, the risers that leave it, and its ports, at the
    /// coordinates of its first array.
    fn switch_row(&self) -> (Cell, Vec<Riser>) {
        let mut cell = Cell::new(&self.cell);
        let mut risers = Vec::new();
        let mut x = 0;
        // right edge of the last well drawn, and the least distance that the next n-well keeps from it
        let mut edge: Option<(i64, i64, i64)> = None;

        for group in self.groups() {
            let mut boxes = Vec::new();
            for (k, block) in group.blocks.iter().enumerate() {
                let b = block.bbox();
                let x0 = if k == 0 {
                    match edge {
                        None => 0,
                        Some((right, least, slots)) => (right + least).max(right + gap_for(slots + block.slots_left())),
                    }
                } else {
                    let prev = &group.blocks[k - 1];
                    let least = if group.well == Well::Deep { HOLE_CLEAR } else { 0 };
                    x + gap_for(prev.slots_right() + block.slots_left()).max(least)
                };
                let dx = x0 - b.x0;
                cell.merge(&block.cell, dx, 0);
                let placed = b.shift(dx, 0);
                boxes.push(placed);
                x = placed.x1;

                // risers
                if let Some((net, strap)) = &block.top {
                    let s = strap.shift(dx, 0);
                    let mid = ((s.x0 + s.x1) / 2).div_euclid(tech::GRID) * tech::GRID;
                    risers.push(Riser { net: net.clone(), x: mid, y0: s.y0, y1: s.y1 });
                }
                if let Some((net, strap)) = &block.bottom {
                    let s = strap.shift(dx, 0);
                    let rx = placed.x0 - RISER_CLEAR - RISER_W / 2;
                    cell.add(Layer::Met1, Rect::new(rx, s.y0, s.x1, s.y1));
                    risers.push(Riser { net: net.clone(), x: rx, y0: s.y0, y1: s.y1 });
                }
                if let Some((net, track)) = &block.rail {
                    let t = track.shift(dx, 0);
                    let rx = placed.x1 + RISER_CLEAR + RISER_W / 2;
                    cell.add(Layer::Met2, Rect::new(t.x0, t.y0, rx + RISER_W / 2, t.y1));
                    via_pair(&mut cell, rx, (t.y0 + t.y1) / 2);
                    risers.push(Riser { net: net.clone(), x: rx, y0: t.y0, y1: t.y1 });
                }
            }
            let last_slots = group.blocks.last().expect("blocks").slots_right();
            let all = boxes.iter().copied().reduce(|p, q| p.union(&q)).expect("boxes");

            match group.well {
                Well::Substrate => {
                    edge = Some((all.x1, SUBSTRATE_GAP, last_slots));
                    // the pair's rail is the gnd port
                    let rail = group.blocks[0].cell.ports.iter().find(|p| p.name == "gnd" && p.layer == Layer::Met2);
                    let dx = boxes[0].x0 - group.blocks[0].bbox().x0;
                    cell.add_port("gnd", Layer::Met2, rail.expect("rail").rect.shift(dx, 0));
                }
                Well::Nwell => {
                    cell.add(Layer::Nwell, all);
                    edge = Some((all.x1, NWELL_SPACE, last_slots));
                }
                Well::Deep => {
                    let hole = all.grow(HOLE_CLEAR);
                    let strip = Rect::new(boxes[0].x1 + HOLE_CLEAR, hole.y0, boxes[2].x0 - HOLE_CLEAR, hole.y1);
                    let (deep, _) = guarded_deep_well(&mut cell, hole);
                    cell.add(Layer::Nwell, strip);
                    // the next n-well keeps nwell.7 from the deep n-well
                    edge = Some((deep.dnwell.x1, tech::DNWELL_TO_NWELL, 0));
                }
            }
        }
        (cell, risers)
    }

    /// Nets of the band's tracks, from the bottom.
    fn track_nets(&self) -> &'static [&'static str] {
        match self.kind {
            SplitKind::First => &["a", "b", "vha", "vhb"],
            SplitKind::Upper => &["vla", "vlb", "a", "b", "vha", "vhb"],
            SplitKind::Last => &["vla", "vlb", "out", "a", "b"],
        }
    }

    pub fn layout(&self) -> Cell {
        self.draw().expect("a stage checked when its description was read")
    }

    /// The stage's cell, or the reason why its nets can't be routed.
    pub fn draw(&self) -> Result<Cell, String> {
        self.drawn().map(|(cell, _)| cell)
    }

    /// The stage's cell and its drive sheets, left to right: each row of one drive net's
    /// plates, joined in met3 across the gap between the pump and the split array.
    pub fn drawn(&self) -> Result<(Cell, Vec<(String, Rect)>), String> {
        let (row, mut risers) = self.switch_row();
        let mut cell = Cell::new(&self.cell);
        cell.merge(&row, 0, 0);
        for port in &row.ports {
            cell.add_port(&port.name, port.layer, port.rect);
        }
        let r = row.bbox().expect("shapes");

        // band of tracks over the row
        let nets = self.track_nets();
        let track_y = |net: &str| {
            let k = nets.iter().position(|n| *n == net).expect("track net") as i64;
            r.y1 + BAND_CLEAR + k * (TRACK_W + TRACK_SPACE)
        };
        let band_top = track_y(nets[nets.len() - 1]) + TRACK_W;
        for riser in &mut risers {
            riser.y1 = track_y(&riser.net) + TRACK_W;
        }

        // the pump and the split array side by side, their channels level and above the band
        let pump = self.pump.layout();
        let split = self.split.as_ref().map(|s| s.layout());
        let p = pump.bbox().expect("shapes");
        let width = match &split {
            Some(s) => p.width() + ARRAY_GAP + s.bbox().expect("shapes").width(),
            None => p.width(),
        };
        let inp_y = pump.port("inp").expect("bus").rect.y0;
        let dy = band_top + BUS_CLEAR - inp_y;
        let dx = (((r.x0 + r.x1) - width) / 2 - p.x0).div_euclid(tech::GRID) * tech::GRID;
        cell.merge(&pump, dx, dy);
        let mut arrays = vec![(&pump, dx, dy)];
        let split_at = split.as_ref().map(|s| {
            let b = s.bbox().expect("shapes");
            let sx = dx + p.x1 + ARRAY_GAP - b.x0;
            let sy = dy + inp_y - s.port("inp").expect("bus").rect.y0;
            (sx, sy)
        });
        let mut sheets: Vec<(String, Rect)> = self.pump.sheets().into_iter().map(|(n, r)| (n, r.shift(dx, dy))).collect();
        if let (Some(s), Some((sx, sy))) = (&split, split_at) {
            cell.merge(s, sx, sy);
            arrays.push((s, sx, sy));
            let spec = self.split.as_ref().expect("split array");
            for (net, r) in spec.sheets() {
                let r = r.shift(sx, sy);
                if let Some((_, left)) = sheets.iter().find(|(n, _)| *n == net) {
                    join_sheets(&mut cell, &net, left, &r)?;
                }
                sheets.push((net, r));
            }
            // drive buses bridged across the gap
            for net in ["inp", "inn"] {
                let y = pump.port(net).expect("bus").rect.shift(dx, dy);
                cell.add(Layer::Met2, Rect::new(p.x1 + dx - RISER_W, y.y0, s.bbox().expect("shapes").x0 + sx + RISER_W, y.y1));
            }
        }
        for net in ["inp", "inn"] {
            let port = pump.port(net).expect("bus");
            cell.add_port(net, port.layer, port.rect.shift(dx, dy));
        }

        // a riser from each track to its bus, as near the middle of its risers as is clear
        for (array, ax, ay) in &arrays {
            let b = array.bbox().expect("shapes").shift(*ax, *ay);
            for port in &array.ports {
                if port.name == "inp" || port.name == "inn" {
                    continue;
                }
                let bus = port.rect.shift(*ax, *ay);
                let own: Vec<i64> = risers.iter().filter(|r| r.net == port.name).map(|r| r.x).collect();
                if own.is_empty() {
                    return Err(format!("no device of the switch row reaches {}", port.name));
                }
                let aim = (own.iter().min().unwrap() + own.iter().max().unwrap()) / 2;
                let lo = b.x0 + RISER_W;
                let hi = b.x1 - RISER_W;
                let mut candidates: Vec<i64> = (0..)
                    .map(|k| lo + k * SEARCH_STEP)
                    .take_while(|x| *x <= hi)
                    .map(|x| x.div_euclid(tech::GRID) * tech::GRID)
                    .collect();
                candidates.sort_by_key(|x| (x - aim).abs());
                let y0 = track_y(&port.name);
                let found = candidates.into_iter().map(|x| Riser { net: port.name.clone(), x, y0, y1: bus.y1 }).find(|c| clear(&risers, c));
                let Some(riser) = found else {
                    return Err(format!("no clear place for the riser of {} under its bus", port.name));
                };
                via_pair(&mut cell, riser.x, (bus.y0 + bus.y1) / 2);
                risers.push(riser);
            }
        }

        // risers, tracks and their vias
        for riser in &risers {
            cell.add(Layer::Met1, Rect::new(riser.x - RISER_W / 2, riser.y0, riser.x + RISER_W / 2, riser.y1));
        }
        for net in nets {
            let y = track_y(net);
            let xs: Vec<i64> = risers.iter().filter(|r| r.net == *net).map(|r| r.x).collect();
            let (Some(x0), Some(x1)) = (xs.iter().min(), xs.iter().max()) else {
                return Err(format!("no riser reaches the track of {net}"));
            };
            let track = Rect::new(x0 - RISER_W / 2, y, x1 + RISER_W / 2, y + TRACK_W);
            cell.add(Layer::Met2, track);
            for x in &xs {
                via_pair(&mut cell, *x, y + TRACK_W / 2);
            }
            if self.ports().iter().any(|p| p == net) {
                cell.add_port(net, Layer::Met2, track);
            }
        }
        Ok((cell, sheets))
    }
}
