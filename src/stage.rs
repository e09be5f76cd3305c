//! Parts of one ladder stage, assembled from the primitives.

use crate::geom::{Cell, Rect};
use crate::netlist::Subckt;
use crate::prim::mim::MimSpec;
use crate::prim::pair::PairSpec;
use crate::prim::ring::{self, DeepWell, Tap, TapLoop};
use crate::tech::{self, Layer};

/// The four switches of a conventional stage: the NMOS pair (mn1, mn2) with
/// the PMOS pair (mp1, mp2) to its right, drains joined on a and b.
#[derive(Clone, Debug, PartialEq)]
pub struct SwitchesSpec {
    pub cell: String,
    pub nmos: PairSpec,
    pub pmos: PairSpec,
}

// room between the NMOS taps' implant and the PMOS n-well, for the joints
const GAP: i64 = 1500;
const JOINT_W: i64 = 300;

impl SwitchesSpec {
    pub fn ports(&self) -> Vec<String> {
        let mut ports: Vec<String> = ["a", "b", "vl", "vh"].iter().map(|p| p.to_string()).collect();
        for pair in [&self.nmos, &self.pmos] {
            if !ports.contains(&pair.body) {
                ports.push(pair.body.clone());
            }
        }
        ports
    }

    pub fn netlist(&self) -> Subckt {
        let mut devices = self.nmos.netlist().devices;
        devices.extend(self.pmos.netlist().devices);
        Subckt {
            name: self.cell.clone(),
            ports: self.ports(),
            devices,
        }
    }

    pub fn layout(&self) -> Cell {
        let nmos = self.nmos.layout();
        let pmos = self.pmos.layout();
        let n_box = nmos.bbox().expect("shapes");
        let p_box = pmos.bbox().expect("shapes");
        let dx = n_box.x1 + GAP - p_box.x0;

        let mut cell = Cell::new(&self.cell);
        cell.merge(&nmos, 0, 0);
        cell.merge(&pmos, dx, 0);

        // each strap runs out over its own end tap to a joint in the gap
        let joint_x = n_box.x1 + (GAP - JOINT_W) / 2;
        for net in ["a", "b"] {
            let n_strap = nmos.port(net).expect("strap").rect;
            let p_strap = pmos.port(net).expect("strap").rect.shift(dx, 0);
            let joint = Rect::new(
                joint_x,
                n_strap.y0.min(p_strap.y0),
                joint_x + JOINT_W,
                n_strap.y1.max(p_strap.y1),
            );
            cell.add(Layer::Met1, Rect::new(n_strap.x1, n_strap.y0, joint.x1, n_strap.y1));
            cell.add(Layer::Met1, Rect::new(joint.x0, p_strap.y0, p_strap.x0, p_strap.y1));
            cell.add(Layer::Met1, joint);
            cell.add_port(net, Layer::Met1, joint);
        }

        for (pair, sub, shift) in [(&self.nmos, &nmos, 0), (&self.pmos, &pmos, dx)] {
            let rail = sub.port(pair.rail()).expect("rail");
            cell.add_port(pair.rail(), rail.layer, rail.rect.shift(shift, 0));
            if pair.body != pair.rail() {
                let body = sub.port(&pair.body).expect("body track");
                cell.add_port(&pair.body, body.layer, body.rect.shift(shift, 0));
            }
        }
        cell
    }
}

/// The nets of the deep n-well round an upper stage's NMOS pair.
#[derive(Clone, Debug, PartialEq)]
pub struct DeepWellSpec {
    /// Net of the n-well ring over the deep n-well's edge.
    pub ring: String,
    /// Net of the p-tap guard ring round it.
    pub guard: String,
}

/// A conventional CCDD stage: the four switches under the lower row of the
/// pump capacitors. The first stage has its NMOS on the substrate with the
/// sources on gnd; an upper stage has it in a deep n-well with the body on vl.
#[derive(Clone, Debug, PartialEq)]
pub struct ConvStageSpec {
    pub cell: String,
    pub nmos: PairSpec,
    pub pmos: PairSpec,
    pub pump: MimSpec,
    pub deep_well: Option<DeepWellSpec>,
}

/// A met1 riser from a strap up to its bus in the pump channel.
struct Riser {
    net: &'static str,
    x: i64,
    y0: i64,
}

// from the NMOS pair's implant to the isolated p-well's edge
pub(crate) const HOLE_CLEAR: i64 = 300;
// from the ring's n-well to the guard ring's p-tap (difftap.11 with margin)
const GUARD_CLEAR: i64 = 300;
const GUARD_PAD: i64 = 2000;
pub(crate) const RISER_W: i64 = 600;
pub(crate) const RISER_CLEAR: i64 = 500;
// from the top of the switches to the top of the lower row of capacitors
const ROW_MARGIN: i64 = 1000;

impl ConvStageSpec {
    pub fn ports(&self) -> Vec<String> {
        let mut ports = vec!["inp".to_string(), "inn".to_string()];
        if self.nmos.rail != "gnd" {
            ports.push(self.nmos.rail.clone());
        }
        ports.push(self.pmos.rail.clone());
        ports.push("gnd".into());
        ports
    }

    pub fn netlist(&self) -> Subckt {
        let mut devices = self.nmos.netlist().devices;
        devices.extend(self.pmos.netlist().devices);
        devices.extend(self.pump.netlist().devices);
        Subckt {
            name: self.cell.clone(),
            ports: self.ports(),
            devices,
        }
    }

    /// The switches with their rings, straps run out to the riser places,
    /// at the NMOS pair's coordinates, and the x of the a, b and a risers.
    fn switches(&self) -> (Cell, [Riser; 3]) {
        let nmos = self.nmos.layout();
        let pmos = self.pmos.layout();
        let n_box = nmos.bbox().expect("shapes");
        let p_box = pmos.bbox().expect("shapes");
        let mut cell = Cell::new(&self.cell);
        cell.merge(&nmos, 0, 0);

        let (left, pmos_x0, well) = match &self.deep_well {
            Some(_) => {
                let (deep, guard) = guarded_deep_well(&mut cell, n_box.grow(HOLE_CLEAR));
                (guard.implant().x0, deep.dnwell.x1 + tech::DNWELL_TO_NWELL, Some(deep))
            }
            None => (n_box.x0, n_box.x1 + GAP, None),
        };
        let dx = pmos_x0 - p_box.x0;
        cell.merge(&pmos, dx, 0);

        let n_rail = nmos.port(&self.nmos.rail).expect("rail");
        let p_rail = pmos.port(&self.pmos.rail).expect("rail").rect.shift(dx, 0);
        cell.add_port(&self.nmos.rail, n_rail.layer, n_rail.rect);
        cell.add_port(&self.pmos.rail, Layer::Met2, p_rail);

        // the ring joins the PMOS rail in met2 from a pad on its right side
        if let Some(deep) = well {
            let c = deep.taps.centre;
            let y = (p_rail.y0 + p_rail.y1) / 2 / tech::GRID * tech::GRID;
            ring::pad(&mut cell, &deep.taps, (c.x1, y), p_rail.height());
            let v = tech::VIA1;
            cell.add(Layer::Via1, Rect::centred(c.x1, y, v, v));
            cell.add(Layer::Met1, Rect::centred(c.x1, y, v + 2 * tech::M1_ENCL_VIA1_END, v + 2 * tech::M1_ENCL_VIA1_END));
            let half = v / 2 + tech::M2_ENCL_VIA1_END;
            cell.add(Layer::Met2, Rect::new(c.x1 - half, p_rail.y0, p_rail.x0 + half, p_rail.y1));
        }

        // a runs out at both ends, b into the gap
        let n_a = nmos.port("a").expect("strap").rect;
        let n_b = nmos.port("b").expect("strap").rect;
        let p_a = pmos.port("a").expect("strap").rect.shift(dx, 0);
        let p_b = pmos.port("b").expect("strap").rect.shift(dx, 0);
        let right = pmos_x0 + p_box.width();
        let a_left = left - RISER_CLEAR - RISER_W / 2;
        let a_right = right + RISER_CLEAR + RISER_W / 2;
        let gap_x0 = if let Some(deep) = well { deep.nwell.x1 + GUARD_CLEAR + ring::TAP_WIDTH + tech::IMPLANT_ENCL_DIFF } else { n_box.x1 };
        let b_mid = ((gap_x0 + pmos_x0) / 2).div_euclid(tech::GRID) * tech::GRID;
        cell.add(Layer::Met1, Rect::new(a_left, n_a.y0, n_a.x1, n_a.y1));
        cell.add(Layer::Met1, Rect::new(p_a.x0, p_a.y0, a_right, p_a.y1));
        cell.add(Layer::Met1, Rect::new(n_b.x0, n_b.y0, b_mid, n_b.y1));
        cell.add(Layer::Met1, Rect::new(b_mid, p_b.y0, p_b.x1, p_b.y1));
        let risers = [
            Riser { net: "a", x: a_left, y0: n_a.y0 },
            Riser { net: "b", x: b_mid, y0: n_b.y0.min(p_b.y0) },
            Riser { net: "a", x: a_right, y0: p_a.y0 },
        ];
        (cell, risers)
    }

    /// Whether the switches fit under the lower row of the pump capacitors;
    /// if not, the pump key that falls short and the reason.
    pub fn check_fit(&self) -> Result<(), (&'static str, String)> {
        let (cell, risers) = self.switches();
        let height = cell.bbox().expect("shapes").height();
        let width = risers[2].x - risers[0].x + RISER_W;
        let pump = self.pump.layout().bbox().expect("shapes");
        let room = self.pump.unit_l - ROW_MARGIN;
        let key = if width > pump.width() {
            "unit_w_um"
        } else if height > room {
            "unit_l_um"
        } else {
            return Ok(());
        };
        Err((
            key,
            format!(
                "the switches, {} x {} um, do not fit under the lower row of the pump capacitors, {} x {} um",
                crate::netlist::um(width),
                crate::netlist::um(height),
                crate::netlist::um(pump.width()),
                crate::netlist::um(room),
            ),
        ))
    }

    pub fn layout(&self) -> Cell {
        let pump = self.pump.layout();
        let (switches, risers) = self.switches();
        let p = pump.bbox().expect("shapes");
        let s = switches.bbox().expect("shapes");
        let span = (risers[0].x - RISER_W / 2, risers[2].x + RISER_W / 2);
        let dx = ((p.x0 + p.x1) / 2 - (span.0 + span.1) / 2).div_euclid(tech::GRID) * tech::GRID;
        let dy = self.pump.unit_l - ROW_MARGIN - s.y1;

        let mut cell = Cell::new(&self.cell);
        cell.merge(&pump, 0, 0);
        cell.merge(&switches, dx, dy);
        for net in ["inp", "inn"] {
            let port = pump.port(net).expect("bus");
            cell.add_port(net, port.layer, port.rect);
        }
        for port in &switches.ports {
            cell.add_port(&port.name, port.layer, port.rect.shift(dx, dy));
        }

        // risers from the straps up to their buses in the channel
        for riser in risers {
            let bus = pump.port(riser.net).expect("bus").rect;
            let x = riser.x + dx;
            let y0 = riser.y0 + dy;
            cell.add(Layer::Met1, Rect::new(x - RISER_W / 2, y0, x + RISER_W / 2, bus.y1));
            via_pair(&mut cell, x, (bus.y0 + bus.y1) / 2);
        }
        cell
    }
}

/// A deep n-well under the isolated p-well `hole`, closed by its ring, with the p-tap guard
/// ring round it and a met1 pad on the guard's lower side as the gnd port.
pub(crate) fn guarded_deep_well(cell: &mut Cell, hole: Rect) -> (DeepWell, TapLoop) {
    let deep = ring::deep_well(cell, hole);
    let guard = ring::tap_loop(cell, Tap::P, deep.nwell, GUARD_CLEAR);
    let g = guard.centre;
    let gnd = ring::pad(cell, &guard, ((g.x0 + g.x1) / 2 / tech::GRID * tech::GRID, g.y0), GUARD_PAD);
    cell.add_port("gnd", Layer::Met1, gnd);
    (deep, guard)
}

/// Two via1 side by side, centred on (x, y).
pub(crate) fn via_pair(cell: &mut Cell, x: i64, y: i64) {
    let v = tech::VIA1;
    for dx in [-tech::VIA1_SPACE / 2 - v, tech::VIA1_SPACE / 2] {
        let x0 = (x + dx).div_euclid(tech::GRID) * tech::GRID;
        let y0 = (y - v / 2).div_euclid(tech::GRID) * tech::GRID;
        cell.add(Layer::Via1, Rect::new(x0, y0, x0 + v, y0 + v));
    }
}
