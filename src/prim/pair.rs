//! Cross-coupled pairs: two devices whose gates are wired to each other's drains.
//!
//! Each device is built from units of two fingers around a shared drain.
//! Units are placed ABBA ABBA ... (common centroid) when each device has an
//! even number of units, and ABAB ... (interleaved) otherwise. Device A has
//! drain a and gate b, device B drain b and gate a, so the b net runs on the
//! top strap and the a net on the bottom one.

use crate::geom::Cell;
use crate::netlist::{Device, Subckt};
use crate::prim::mos::{finger_rows, MosArray, Polarity, Route};

#[derive(Clone, Debug, PartialEq)]
pub struct PairSpec {
    pub cell: String,
    pub polarity: Polarity,
    pub l: i64,
    pub finger_w: i64,
    /// Fingers of each device; even.
    pub fingers: u32,
    /// Dummy fingers at each end.
    pub dummies: u32,
    pub placement: Placement,
    /// Net of the sources and the end dummies.
    pub rail: String,
    /// Net of the body taps, and of the n-well of a PMOS pair.
    pub body: String,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Placement {
    CommonCentroid,
    Interleaved,
}

impl PairSpec {
    pub fn rail(&self) -> &str {
        &self.rail
    }

    pub fn ports(&self) -> Vec<String> {
        let mut ports = vec!["a".into(), "b".into(), self.rail().to_string()];
        if self.body != self.rail() {
            ports.push(self.body.clone());
        }
        ports
    }

    /// Unit order, true for device A.
    pub fn units(&self) -> Vec<bool> {
        let per_device = (self.fingers / 2) as usize;
        match self.placement {
            Placement::CommonCentroid => (0..2 * per_device)
                .map(|k| matches!(k % 4, 0 | 3))
                .collect(),
            Placement::Interleaved => (0..2 * per_device).map(|k| k % 2 == 0).collect(),
        }
    }

    pub fn array(&self) -> MosArray {
        // device A: drain a (bottom strap), gate b (top strap)
        let units = self.units().into_iter().map(|is_a| {
            if is_a {
                (Route::Top, Route::Bottom)
            } else {
                (Route::Bottom, Route::Top)
            }
        });
        let (gates, columns) = finger_rows(self.dummies, units);
        MosArray {
            polarity: self.polarity,
            l: self.l,
            w: self.finger_w,
            gates,
            columns,
            top_net: "b".into(),
            bottom_net: "a".into(),
            rail_net: self.rail().into(),
            body_net: self.body.clone(),
        }
    }

    pub fn layout(&self) -> Cell {
        self.array().draw(&self.cell)
    }

    pub fn netlist(&self) -> Subckt {
        let rail = self.rail.as_str();
        let prefix = match self.polarity {
            Polarity::N => "mn",
            Polarity::P => "mp",
        };
        let device = |index: u32, drain: &str, gate: &str| Device::Mos {
            name: format!("{prefix}{index}"),
            model: self.polarity.model().into(),
            drain: drain.into(),
            gate: gate.into(),
            source: rail.into(),
            body: self.body.clone(),
            w_nm: self.finger_w * self.fingers as i64,
            l_nm: self.l,
            fingers: self.fingers,
            diffusion: None,
        };
        let mut devices = vec![device(1, "a", "b"), device(2, "b", "a")];
        crate::netlist::attach_diffusion(&mut devices, &[&self.array()]);
        Subckt {
            name: self.cell.clone(),
            ports: self.ports(),
            devices,
        }
    }
}
