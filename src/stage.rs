//! Parts of one ladder stage, assembled from the primitives.

use crate::geom::{Cell, Rect};
use crate::netlist::Subckt;
use crate::prim::pair::PairSpec;
use crate::tech::Layer;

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
