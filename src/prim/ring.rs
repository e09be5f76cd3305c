//! Guard rings: p-tap and n-tap loops, and the deep n-well closed by its tapped n-well ring.
//!
//! A tap loop is a band of tap 0.41 um wide round a clear inner rectangle,
//! with contacts all round under an li loop and its implant on both sides.
//! Metal joins it only where the caller adds a pad, so that straps can cross
//! the loop in met1 anywhere else.

use crate::geom::{cut_row, snap_up, Cell, Rect};
use crate::tech::{self, Layer};

pub const TAP_WIDTH: i64 = 410;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Tap {
    /// p-tap, on the substrate or an isolated p-well
    P,
    /// n-tap, in an n-well
    N,
}

/// A drawn tap loop, by the centre line of its band.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct TapLoop {
    pub centre: Rect,
}

impl TapLoop {
    /// Outer edge of the tap.
    pub fn outer(&self) -> Rect {
        self.centre.grow(TAP_WIDTH / 2)
    }

    /// Outer edge of the implant round the tap.
    pub fn implant(&self) -> Rect {
        self.outer().grow(tech::IMPLANT_ENCL_DIFF)
    }
}

fn band(cell: &mut Cell, layer: Layer, outer: Rect, inner: Rect) {
    cell.add(layer, Rect::new(outer.x0, outer.y0, outer.x1, inner.y0));
    cell.add(layer, Rect::new(outer.x0, inner.y1, outer.x1, outer.y1));
    cell.add(layer, Rect::new(outer.x0, inner.y0, inner.x0, inner.y1));
    cell.add(layer, Rect::new(inner.x1, inner.y0, outer.x1, inner.y1));
}

/// A tap loop whose tap clears `inner` by `clear` on every side.
pub fn tap_loop(cell: &mut Cell, kind: Tap, inner: Rect, clear: i64) -> TapLoop {
    let half = TAP_WIDTH / 2;
    let c = snap_up(clear + half);
    let ring = TapLoop { centre: inner.grow(c) };
    let centre = ring.centre;
    band(cell, Layer::Tap, ring.outer(), centre.grow(-half));
    let implant = match kind {
        Tap::P => Layer::Psdm,
        Tap::N => Layer::Nsdm,
    };
    let e = half + tech::IMPLANT_ENCL_DIFF;
    band(cell, implant, centre.grow(e), centre.grow(-e));
    let h = tech::LICON / 2;
    band(cell, Layer::Li, centre.grow(h), centre.grow(-h));

    // rows first, then the columns between them
    let (n, off) = cut_row(centre.width() + tech::LICON - 2 * tech::LI_ENCL_LICON_END, tech::LICON, tech::LICON_SPACE);
    for y in [centre.y0, centre.y1] {
        for k in 0..n {
            let x = centre.x0 - h + tech::LI_ENCL_LICON_END + off + k * (tech::LICON + tech::LICON_SPACE);
            cell.add(Layer::Licon, Rect::new(x, y - h, x + tech::LICON, y + h));
        }
    }
    let y_lo = centre.y0 + h + tech::LICON_SPACE;
    let y_hi = centre.y1 - h - tech::LICON_SPACE;
    let (n, off) = cut_row(y_hi - y_lo, tech::LICON, tech::LICON_SPACE);
    for x in [centre.x0, centre.x1] {
        for k in 0..n {
            let y = y_lo + off + k * (tech::LICON + tech::LICON_SPACE);
            cell.add(Layer::Licon, Rect::new(x - h, y, x + h, y + tech::LICON));
        }
    }
    ring
}

/// A met1 pad over a stretch of a loop's li, centred on `at`, with mcons along it.
/// The stretch must lie on one side of the loop.
pub fn pad(cell: &mut Cell, ring: &TapLoop, at: (i64, i64), length: i64) -> Rect {
    let c = ring.centre;
    let h = tech::LICON / 2;
    let vertical = at.0 == c.x0 || at.0 == c.x1;
    assert!(vertical || at.1 == c.y0 || at.1 == c.y1, "pad off the loop");
    let (n, off) = cut_row(length - 2 * tech::M1_ENCL_MCON_END, tech::MCON, tech::MCON_SPACE);
    assert!(n > 0, "pad too short for a contact");
    let start = -length / 2 + tech::M1_ENCL_MCON_END + off;
    for k in 0..n {
        let d = start + k * (tech::MCON + tech::MCON_SPACE);
        let r = if vertical {
            Rect::new(at.0 - h, at.1 + d, at.0 + h, at.1 + d + tech::MCON)
        } else {
            Rect::new(at.0 + d, at.1 - h, at.0 + d + tech::MCON, at.1 + h)
        };
        cell.add(Layer::Mcon, r);
    }
    let w = tech::MCON + 2 * tech::M1_ENCL_MCON;
    let r = if vertical {
        Rect::centred(at.0, at.1, w, length)
    } else {
        Rect::centred(at.0, at.1, length, w)
    };
    cell.add(Layer::Met1, r);
    r
}

/// The deep n-well under an isolated p-well, and its n-well ring.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct DeepWell {
    pub dnwell: Rect,
    /// Outer edge of the n-well ring.
    pub nwell: Rect,
    pub taps: TapLoop,
}

/// Draw a deep n-well whose isolated p-well is `hole`, closed by an n-well
/// ring from 1.03 um inside its edge (nwell.6) to 0.4 um outside it
/// (nwell.5a), with an n-tap loop in the middle of the ring.
pub fn deep_well(cell: &mut Cell, hole: Rect) -> DeepWell {
    let dnwell = hole.grow(tech::DNWELL_ENCL_NWELL_HOLE);
    let nwell = dnwell.grow(tech::NWELL_ENCL_DNWELL);
    cell.add(Layer::Dnwell, dnwell);
    band(cell, Layer::Nwell, nwell, hole);
    let ring_w = nwell.x1 - hole.x1;
    let taps = tap_loop(cell, Tap::N, hole, (ring_w - TAP_WIDTH) / 2 / tech::GRID * tech::GRID);
    debug_assert!(taps.outer().x1 + tech::NWELL_ENCL_NTAP <= nwell.x1);
    DeepWell { dnwell, nwell, taps }
}
