//! Multi-finger MOS arrays with end dummies, gate and diffusion straps, and body taps.
//!
//! Fingers run vertically on one diffusion, with a contacted column between
//! every two gates. The top net runs on a met1 strap above the diffusion, the
//! bottom net on a met1 strap below it, and the rail on a met2 track across the
//! middle. A tap ring closes round the array. Its two end columns join the
//! rail track, or, where the body is another net, a met2 track of their own
//! along the foot of the columns.

use crate::geom::{cut_row, Cell, Rect};
use crate::prim::ring::TAP_WIDTH;
use crate::tech::{self, Layer};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Polarity {
    N,
    P,
}

impl Polarity {
    pub fn model(self) -> &'static str {
        match self {
            Polarity::N => "sky130_fd_pr__nfet_01v8_lvt",
            Polarity::P => "sky130_fd_pr__pfet_01v8_lvt",
        }
    }
}

/// Which routed net a gate or a diffusion column belongs to.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Route {
    Top,
    Bottom,
    Rail,
}

/// Gates and diffusion columns of units of two fingers round a shared drain, each unit
/// given as its (gate, drain) routes, between `dummies` dummy fingers at each end.
pub fn finger_rows(dummies: u32, units: impl IntoIterator<Item = (Route, Route)>) -> (Vec<Route>, Vec<Route>) {
    let mut gates = Vec::new();
    let mut columns = Vec::new();
    for _ in 0..dummies {
        columns.push(Route::Rail);
        gates.push(Route::Rail);
    }
    for (gate, drain) in units {
        columns.push(Route::Rail);
        gates.push(gate);
        columns.push(drain);
        gates.push(gate);
    }
    columns.push(Route::Rail);
    for _ in 0..dummies {
        gates.push(Route::Rail);
        columns.push(Route::Rail);
    }
    (gates, columns)
}

#[derive(Clone, Debug)]
pub struct MosArray {
    pub polarity: Polarity,
    pub l: i64,
    pub w: i64,
    /// One entry a gate, left to right, dummies included.
    pub gates: Vec<Route>,
    /// One entry a diffusion column, one more than the gates.
    pub columns: Vec<Route>,
    pub top_net: String,
    pub bottom_net: String,
    pub rail_net: String,
    /// The taps' net; when it differs from the rail the taps get a track of their own.
    pub body_net: String,
}

const TAP_GAP: i64 = 500;
// from the gate pads' poly to the tap ring
const RING_CLEAR: i64 = 270;
const M1_COLUMN: i64 = 290;
const GATE_PAD_W: i64 = 250;
// from the centre of an end column to the edge of the diffusion
const END_EDGE: i64 = tech::LICON / 2 + tech::DIFF_ENCL_LICON_END + 5;

/// One drawn finger that is not a dummy: its gate's net, and the net, area (nm2) and perimeter
/// (nm) of the diffusion on each side.
pub struct FingerDiffusion {
    pub gate: String,
    pub sides: [(String, i64, i64); 2],
}

impl MosArray {
    pub fn pitch(&self) -> i64 {
        self.l + 2 * tech::LICON_TO_GATE + tech::LICON
    }

    fn net(&self, route: Route) -> &str {
        match route {
            Route::Top => &self.top_net,
            Route::Bottom => &self.bottom_net,
            Route::Rail => &self.rail_net,
        }
    }

    /// The diffusion of every finger whose gate is not on the rail, split as Magic's extraction
    /// splits it: a column between two gates gives each of them half its area and w plus its
    /// width of perimeter, and an end column gives its one gate all of its area and its whole
    /// outline.
    pub fn finger_diffusion(&self) -> Vec<FingerDiffusion> {
        let n = self.gates.len();
        let inner = self.pitch() - self.l;
        let end = tech::LICON_TO_GATE + tech::LICON / 2 + END_EDGE;
        let side = |j: usize| {
            let net = self.net(self.columns[j]).to_string();
            if j == 0 || j == n {
                (net, self.w * end, 2 * (end + self.w))
            } else {
                (net, self.w * inner / 2, inner + self.w)
            }
        };
        (0..n)
            .filter(|&i| self.gates[i] != Route::Rail)
            .map(|i| FingerDiffusion { gate: self.net(self.gates[i]).to_string(), sides: [side(i), side(i + 1)] })
            .collect()
    }

    fn gate_x0(&self, i: usize) -> i64 {
        i as i64 * self.pitch() + tech::LICON / 2 + tech::LICON_TO_GATE
    }

    fn column_x(&self, j: usize) -> i64 {
        j as i64 * self.pitch()
    }

    fn separate_body(&self) -> bool {
        self.body_net != self.rail_net
    }

    /// The array's cell, or the reason why it can't be drawn.
    pub fn try_draw(&self, name: &str) -> Result<Cell, String> {
        assert_eq!(self.columns.len(), self.gates.len() + 1);
        let w = self.w;

        // gate pads sit above and below the diffusion
        let pad_lo = w + match self.polarity {
            Polarity::N => tech::POLY_LICON_TO_DIFF,
            Polarity::P => tech::POLY_LICON_TO_PDIFF,
        };
        let pad_hi = pad_lo + tech::LICON;
        let strap = (pad_lo - tech::M1_ENCL_MCON_END, pad_hi + tech::M1_ENCL_MCON_END);

        // keep the column li clear of the gate pads' li where the gate is short
        let dx = self.l / 2 - GATE_PAD_W / 2 + tech::LICON_TO_GATE;
        let li_pad_lo = pad_lo - tech::LI_ENCL_LICON_END;
        let mut pull = 0;
        if dx < tech::LI_SPACE {
            let dy = ((tech::LI_SPACE * tech::LI_SPACE - dx * dx) as f64).sqrt().ceil() as i64;
            let li_top = w - tech::DIFF_ENCL_LICON_END + tech::LI_ENCL_LICON_END;
            pull = crate::geom::snap_up((li_top - (li_pad_lo - dy)).max(0));
        }

        // diffusion columns
        let licon_span = w - 2 * (tech::DIFF_ENCL_LICON_END + pull);
        let (n_licon, licon_off) = cut_row(licon_span, tech::LICON, tech::LICON_SPACE);
        if n_licon == 0 {
            return Err("finger too narrow for a contact".into());
        }
        let licon_y0 = tech::DIFF_ENCL_LICON_END + pull + licon_off;
        let licon_y1 = licon_y0 + n_licon * (tech::LICON + tech::LICON_SPACE) - tech::LICON_SPACE;
        let li_y0 = licon_y0 - tech::LI_ENCL_LICON_END;
        let li_y1 = licon_y1 + tech::LI_ENCL_LICON_END;
        // column met1 must stay one spacing clear of both straps
        let mcon_lo = li_y0.max(-strap.0 + w + tech::M1_SPACE + tech::M1_ENCL_MCON_END);
        let mcon_hi = li_y1.min(strap.0 - tech::M1_SPACE - tech::M1_ENCL_MCON_END);
        let (n_mcon, mcon_off) = cut_row(mcon_hi - mcon_lo, tech::MCON, tech::MCON_SPACE);
        if n_mcon == 0 {
            return Err("finger too narrow for a met1 contact".into());
        }
        let mcon_y0 = mcon_lo + mcon_off;
        let mcon_y1 = mcon_y0 + n_mcon * (tech::MCON + tech::MCON_SPACE) - tech::MCON_SPACE;
        let m1_y0 = mcon_y0 - tech::M1_ENCL_MCON_END;
        let m1_y1 = mcon_y1 + tech::M1_ENCL_MCON_END;

        // a separate body track takes the foot of the columns, one via high
        let body_h = tech::VIA1 + 2 * tech::M2_ENCL_VIA1_END;
        let (body, rail_lo) = if self.separate_body() {
            (Some((m1_y0, body_h)), m1_y0 + body_h + tech::M2_SPACE)
        } else {
            (None, m1_y0)
        };

        // rail track, up to three vias high
        let most = 3 * tech::VIA1 + 2 * tech::VIA1_SPACE;
        let (n_via, _) = cut_row(
            (m1_y1 - rail_lo - 2 * tech::M1_ENCL_VIA1_END).min(most),
            tech::VIA1,
            tech::VIA1_SPACE,
        );
        if n_via == 0 {
            let room = if self.separate_body() { "a body track beside the rail track" } else { "the rail track" };
            return Err(format!(
                "the columns are {} um high, too short for {room}",
                crate::netlist::um(m1_y1 - m1_y0)
            ));
        }
        let via_span = n_via * (tech::VIA1 + tech::VIA1_SPACE) - tech::VIA1_SPACE;
        let track_h = via_span + 2 * tech::M2_ENCL_VIA1_END;
        let track_y0 = if self.separate_body() {
            rail_lo + ((m1_y1 - rail_lo - track_h) / 2).div_euclid(tech::GRID) * tech::GRID
        } else {
            crate::geom::snap_up((w - track_h) / 2)
        };
        let via_y0 = track_y0 + tech::M2_ENCL_VIA1_END;
        let mut cell = Cell::new(name);
        let n = self.gates.len();
        let half_licon = tech::LICON / 2;

        // diffusion, from the outer columns' contacts
        let edge = END_EDGE;
        let diff = Rect::new(-edge, 0, self.column_x(n) + edge, w);
        cell.add(Layer::Diff, diff);

        let mut top_span: Option<(i64, i64)> = None;
        let mut bottom_span: Option<(i64, i64)> = None;
        let widen = |span: &mut Option<(i64, i64)>, a: i64, b: i64| {
            *span = Some(match span {
                Some((x0, x1)) => ((*x0).min(a), (*x1).max(b)),
                None => (a, b),
            });
        };

        for (j, route) in self.columns.iter().enumerate() {
            let cx = self.column_x(j);
            for k in 0..n_licon {
                let y = licon_y0 + k * (tech::LICON + tech::LICON_SPACE);
                cell.add(Layer::Licon, Rect::new(cx - half_licon, y, cx + half_licon, y + tech::LICON));
            }
            cell.add(Layer::Li, Rect::new(cx - half_licon, li_y0, cx + half_licon, li_y1));
            for k in 0..n_mcon {
                let y = mcon_y0 + k * (tech::MCON + tech::MCON_SPACE);
                cell.add(Layer::Mcon, Rect::new(cx - half_licon, y, cx + half_licon, y + tech::MCON));
            }
            let half_m1 = M1_COLUMN / 2;
            match route {
                Route::Rail => {
                    cell.add(Layer::Met1, Rect::new(cx - half_m1, m1_y0, cx + half_m1, m1_y1));
                    self.rail_vias(&mut cell, cx, n_via, via_y0);
                }
                Route::Top => {
                    cell.add(Layer::Met1, Rect::new(cx - half_m1, m1_y0, cx + half_m1, strap.1));
                    widen(&mut top_span, cx - half_m1, cx + half_m1);
                }
                Route::Bottom => {
                    cell.add(Layer::Met1, Rect::new(cx - half_m1, w - strap.1, cx + half_m1, m1_y1));
                    widen(&mut bottom_span, cx - half_m1, cx + half_m1);
                }
            }
        }

        // gates; rail gates are the end dummies, tied by li to the column beside them
        let mut top_contacts: Vec<i64> = Vec::new();
        let mut bottom_contacts: Vec<i64> = Vec::new();
        for (i, route) in self.gates.iter().enumerate() {
            let x0 = self.gate_x0(i);
            let gx = x0 + (self.l / 2).div_euclid(tech::GRID) * tech::GRID;
            let top = match route {
                Route::Top => true,
                Route::Bottom => false,
                Route::Rail => i < n / 2,
            };
            let pad_top = pad_hi + tech::POLY_ENCL_LICON_END;
            let (y0, y1) = if top {
                (-tech::POLY_ENDCAP, pad_top)
            } else {
                (w - pad_top, w + tech::POLY_ENDCAP)
            };
            cell.add(Layer::Poly, Rect::new(x0, y0, x0 + self.l, y1));
            let (ly0, ly1) = if top { (pad_lo, pad_hi) } else { (w - pad_hi, w - pad_lo) };
            cell.add(Layer::Licon, Rect::new(gx - half_licon, ly0, gx + half_licon, ly1));
            let li = Rect::new(
                gx - GATE_PAD_W / 2,
                ly0 - tech::LI_ENCL_LICON_END,
                gx + GATE_PAD_W / 2,
                ly1 + tech::LI_ENCL_LICON_END,
            );
            cell.add(Layer::Li, li);
            if top {
                top_contacts.push(gx);
            } else {
                bottom_contacts.push(gx);
            }
            match route {
                Route::Top | Route::Bottom => {
                    cell.add(Layer::Mcon, Rect::new(gx - half_licon, ly0, gx + half_licon, ly1));
                    let span = if top { &mut top_span } else { &mut bottom_span };
                    widen(span, gx - half_licon - tech::M1_ENCL_MCON, gx + half_licon + tech::M1_ENCL_MCON);
                }
                Route::Rail => {
                    // the bar runs out to the end column, so that the bars of
                    // several dummies on one side merge with every column under them
                    let (j, end) = if i < n / 2 { (i, 0) } else { (i + 1, n) };
                    let cx = self.column_x(j);
                    assert_eq!(self.columns[j], Route::Rail, "dummy beside a non-rail column");
                    let ex = self.column_x(end);
                    let bar = Rect::new(ex - half_licon, li.y0, ex + half_licon, li.y1).union(&li);
                    cell.add(Layer::Li, bar);
                    let reach = if top {
                        Rect::new(cx - half_licon, li_y0, cx + half_licon, li.y1)
                    } else {
                        Rect::new(cx - half_licon, li.y0, cx + half_licon, li_y1)
                    };
                    cell.add(Layer::Li, reach);
                }
            }
        }

        // npc over the poly contacts
        for (contacts, lo, hi) in [
            (&top_contacts, pad_lo, pad_hi),
            (&bottom_contacts, w - pad_hi, w - pad_lo),
        ] {
            if let (Some(first), Some(last)) = (contacts.iter().min(), contacts.iter().max()) {
                let d = tech::NPC_ENCL_POLY_LICON;
                cell.add(
                    Layer::Npc,
                    Rect::new(first - half_licon - d, lo - d, last + half_licon + d, hi + d),
                );
            }
        }

        // gate straps, carrying the top and bottom nets
        if let Some((x0, x1)) = top_span {
            let r = Rect::new(x0, strap.0, x1, strap.1);
            cell.add(Layer::Met1, r);
            cell.add_port(&self.top_net, Layer::Met1, r);
        }
        if let Some((x0, x1)) = bottom_span {
            let r = Rect::new(x0, w - strap.1, x1, w - strap.0);
            cell.add(Layer::Met1, r);
            cell.add_port(&self.bottom_net, Layer::Met1, r);
        }

        // body taps: a ring round the array, so that no diffusion lies far from a
        // tap (LU.2, LU.3), joined to the metal at the two end columns
        let tap_x = [
            diff.x0 - TAP_GAP - TAP_WIDTH,
            diff.x1 + TAP_GAP,
        ];
        let half_tap = TAP_WIDTH / 2;
        let ring_top = crate::geom::snap_up(pad_hi + tech::POLY_ENCL_LICON_END + RING_CLEAR + half_tap);
        let ring_bottom = w - ring_top;
        let ring_x = [tap_x[0] + half_tap, tap_x[1] + half_tap];
        let (n_tap, tap_off) = cut_row(w - 2 * tech::TAP_ENCL_LICON_END, tech::LICON, tech::LICON_SPACE);
        for cx in ring_x {
            cell.add(Layer::Tap, Rect::new(cx - half_tap, ring_bottom - half_tap, cx + half_tap, ring_top + half_tap));
            let ty0 = tech::TAP_ENCL_LICON_END + tap_off;
            for k in 0..n_tap {
                let y = ty0 + k * (tech::LICON + tech::LICON_SPACE);
                cell.add(Layer::Licon, Rect::new(cx - half_licon, y, cx + half_licon, y + tech::LICON));
            }
            cell.add(Layer::Li, Rect::new(cx - half_licon, ring_bottom - half_licon, cx + half_licon, ring_top + half_licon));
            for k in 0..n_mcon {
                let y = mcon_y0 + k * (tech::MCON + tech::MCON_SPACE);
                cell.add(Layer::Mcon, Rect::new(cx - half_licon, y, cx + half_licon, y + tech::MCON));
            }
            cell.add(Layer::Met1, Rect::new(cx - M1_COLUMN / 2, m1_y0, cx + M1_COLUMN / 2, m1_y1));
            match body {
                Some((body_y0, _)) => self.rail_vias(&mut cell, cx, 1, body_y0 + tech::M2_ENCL_VIA1_END),
                None => self.rail_vias(&mut cell, cx, n_via, via_y0),
            }
        }
        // the ring's contacts keep the li end enclosure (li.5) from the corners
        let ring_span = ring_x[1] - ring_x[0] + tech::LICON - 2 * tech::LI_ENCL_LICON_END;
        let (n_ring, ring_off) = cut_row(ring_span, tech::LICON, tech::LICON_SPACE);
        for yc in [ring_bottom, ring_top] {
            cell.add(Layer::Tap, Rect::new(ring_x[0] - half_tap, yc - half_tap, ring_x[1] + half_tap, yc + half_tap));
            cell.add(Layer::Li, Rect::new(ring_x[0] - half_licon, yc - half_licon, ring_x[1] + half_licon, yc + half_licon));
            for k in 0..n_ring {
                let x = ring_x[0] - half_licon + tech::LI_ENCL_LICON_END + ring_off + k * (tech::LICON + tech::LICON_SPACE);
                cell.add(Layer::Licon, Rect::new(x, yc - half_licon, x + tech::LICON, yc + half_licon));
            }
        }
        let tap_track = |y0: i64, h: i64| {
            Rect::new(
                tap_x[0] + TAP_WIDTH / 2 - M1_COLUMN / 2,
                y0,
                tap_x[1] + TAP_WIDTH / 2 + M1_COLUMN / 2,
                y0 + h,
            )
        };
        let track = match body {
            Some((body_y0, body_h)) => {
                let body_track = tap_track(body_y0, body_h);
                cell.add(Layer::Met2, body_track);
                cell.add_port(&self.body_net, Layer::Met2, body_track);
                // the rail then joins the diffusion columns alone
                let x0 = self.column_x(0) - M1_COLUMN / 2;
                let x1 = self.column_x(n) + M1_COLUMN / 2;
                Rect::new(x0, track_y0, x1, track_y0 + track_h)
            }
            None => tap_track(track_y0, track_h),
        };
        cell.add(Layer::Met2, track);
        cell.add_port(&self.rail_net, Layer::Met2, track);

        // implants, split halfway between diffusion and taps
        let (dev_implant, tap_implant) = match self.polarity {
            Polarity::N => (Layer::Nsdm, Layer::Psdm),
            Polarity::P => (Layer::Psdm, Layer::Nsdm),
        };
        let e = tech::IMPLANT_ENCL_DIFF;
        let split = TAP_GAP / 2;
        let (ring_y0, ring_y1) = (ring_bottom - half_tap, ring_top + half_tap);
        cell.add(dev_implant, Rect::new(diff.x0 - split, -e, diff.x1 + split, w + e));
        cell.add(tap_implant, Rect::new(tap_x[0] - e, ring_y0 - e, diff.x0 - split, ring_y1 + e));
        cell.add(tap_implant, Rect::new(diff.x1 + split, ring_y0 - e, tap_x[1] + TAP_WIDTH + e, ring_y1 + e));
        for yc in [ring_bottom, ring_top] {
            cell.add(tap_implant, Rect::new(tap_x[0] - e, yc - half_tap - e, tap_x[1] + TAP_WIDTH + e, yc + half_tap + e));
        }

        // low-threshold implant over every gate
        let lv = tech::LVTN_ENCL_GATE;
        cell.add(
            Layer::Lvtn,
            Rect::new(self.gate_x0(0) - lv, -lv, self.gate_x0(n - 1) + self.l + lv, w + lv),
        );

        if self.polarity == Polarity::P {
            let e = tech::NWELL_ENCL_NTAP;
            cell.add(
                Layer::Nwell,
                Rect::new(tap_x[0] - e, ring_y0 - e, tap_x[1] + TAP_WIDTH + e, ring_y1 + e),
            );
        }
        Ok(cell)
    }

    pub fn draw(&self, name: &str) -> Cell {
        self.try_draw(name).expect("an array checked when its description was read")
    }

    fn rail_vias(&self, cell: &mut Cell, cx: i64, n_via: i64, via_y0: i64) {
        let h = tech::VIA1 / 2;
        for k in 0..n_via {
            let y = via_y0 + k * (tech::VIA1 + tech::VIA1_SPACE);
            cell.add(Layer::Via1, Rect::new(cx - h, y, cx + h + tech::VIA1 % 2, y + tech::VIA1));
        }
    }
}
