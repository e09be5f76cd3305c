//! Devices drawn on their own: one transistor in units of two fingers round a shared drain, and
//! the selector pair, two transistors whose drains share the rail.

use crate::prim::mos::{finger_rows, MosArray, Polarity, Route};
use crate::prim::pair::{PairSpec, Placement};

/// Model, channel and fingers of one transistor.
#[derive(Clone, Debug, PartialEq)]
pub struct MosSize {
    pub polarity: Polarity,
    pub l: i64,
    pub finger_w: i64,
    pub fingers: u32,
    /// Dummy fingers at each end.
    pub dummies: u32,
    /// Unit order where the two devices of a half share one array.
    pub placement: Option<Placement>,
}

/// Nets of a drawn array: the top and bottom straps, the rail track and the taps.
pub struct Nets<'a> {
    pub top: &'a str,
    pub bottom: &'a str,
    pub rail: &'a str,
    pub body: &'a str,
}

impl From<&PairSpec> for MosSize {
    fn from(pair: &PairSpec) -> MosSize {
        MosSize {
            polarity: pair.polarity,
            l: pair.l,
            finger_w: pair.finger_w,
            fingers: pair.fingers,
            dummies: pair.dummies,
            placement: Some(pair.placement),
        }
    }
}

impl MosSize {
    pub fn width(&self) -> i64 {
        self.finger_w * self.fingers as i64
    }

    /// One transistor: sources on the rail, gates on the `gate` strap and drains on the
    /// `drain` strap, which may be the same.
    pub fn single(&self, gate: Route, drain: Route, nets: Nets) -> MosArray {
        let (gates, columns) = finger_rows(self.dummies, (0..self.fingers / 2).map(|_| (gate, drain)));
        self.array(gates, columns, nets)
    }

    /// Two transistors of `fingers` fingers each, drains on the rail. The outer columns run
    /// bottom, top, bottom and so on, and every gate is on the strap opposite the outer
    /// column beside it, so that the device from the bottom net is gated by the top net and
    /// the other way round. No dummies, because a dummy beside an outer column would be a
    /// third device.
    pub fn selector_pair(&self, nets: Nets) -> MosArray {
        let n = 2 * self.fingers as usize;
        let outer = |j: usize| if (j / 2) % 2 == 0 { Route::Bottom } else { Route::Top };
        let columns: Vec<Route> = (0..=n).map(|j| if j % 2 == 0 { outer(j) } else { Route::Rail }).collect();
        let gates = (0..n)
            .map(|i| {
                let side = if i % 2 == 0 { outer(i) } else { outer(i + 1) };
                match side {
                    Route::Bottom => Route::Top,
                    _ => Route::Bottom,
                }
            })
            .collect();
        self.array(gates, columns, nets)
    }

    fn array(&self, gates: Vec<Route>, columns: Vec<Route>, nets: Nets) -> MosArray {
        MosArray {
            polarity: self.polarity,
            l: self.l,
            w: self.finger_w,
            gates,
            columns,
            top_net: nets.top.into(),
            bottom_net: nets.bottom.into(),
            rail_net: nets.rail.into(),
            body_net: nets.body.into(),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn size(fingers: u32) -> MosSize {
        MosSize { polarity: Polarity::P, l: 1000, finger_w: 2500, fingers, dummies: 0, placement: None }
    }

    fn nets() -> Nets<'static> {
        Nets { top: "vha", bottom: "a", rail: "nwa", body: "nwa" }
    }

    #[test]
    fn selector_gates_face_the_other_source() {
        use Route::*;
        let one = size(1).selector_pair(nets());
        assert_eq!(one.columns, [Bottom, Rail, Top]);
        assert_eq!(one.gates, [Top, Bottom]);
        let two = size(2).selector_pair(nets());
        assert_eq!(two.columns, [Bottom, Rail, Top, Rail, Bottom]);
        assert_eq!(two.gates, [Top, Bottom, Bottom, Top]);
        let three = size(3).selector_pair(nets());
        assert_eq!(three.columns, [Bottom, Rail, Top, Rail, Bottom, Rail, Top]);
        assert_eq!(three.gates, [Top, Bottom, Bottom, Top, Top, Bottom]);
    }

    #[test]
    fn single_device_has_its_fingers_between_dummies() {
        use Route::*;
        let aux = MosSize { dummies: 1, ..size(4) }.single(Top, Top, nets());
        assert_eq!(aux.gates, [Rail, Top, Top, Top, Top, Rail]);
        assert_eq!(aux.columns, [Rail, Rail, Top, Rail, Top, Rail, Rail]);
    }
}
