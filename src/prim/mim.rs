//! Arrays of equal cap_mim_m3_1 units split into two matched halves.
//!
//! Units stand in two rows around a routing channel. Each unit's met3 bottom
//! plate reaches into the channel with a met3 tab, and its met4 top plate
//! with a met4 tab that drops through via3 and via2. The channel holds four
//! met2 buses, the two bottom-plate nets nearest the rows and the two
//! top-plate nets in the middle, where their met3 landings keep the capm.2b
//! distance from every plate.
//!
//! Neighbouring units of one row whose bottom plates share a net are joined
//! across their gap in met3, so that a row of one half is a single met3 sheet
//! that carries its drive with a fraction of an ohm.

use crate::geom::{cut_row, Cell, Rect};
use crate::netlist::{Device, Subckt};
use crate::tech::{self, Layer};

pub const MODEL: &str = "sky130_fd_pr__cap_mim_m3_1";

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Placement {
    /// Halves alternate along each row and between the rows.
    CommonCentroid,
    /// Halves alternate along each row, the same in both rows.
    Interleaved,
    /// The first half fills the lower row and the second the upper row.
    Rows,
}

#[derive(Clone, Debug, PartialEq)]
pub struct MimSpec {
    pub cell: String,
    pub unit_w: i64,
    pub unit_l: i64,
    /// Units of each half.
    pub units: u32,
    pub columns: u32,
    pub placement: Placement,
    /// A dummy unit at each end of each row, both plates on the first bottom-plate net.
    pub dummies: bool,
    /// Bottom-plate nets of the two halves, then their top-plate nets.
    pub bottom: [String; 2],
    pub top: [String; 2],
}

// spacing between the capm of neighbouring units
const UNIT_SPACE: i64 = 1500;
const TAB: i64 = 1000;
const BUS: i64 = 600;
const BUS_GAP: i64 = 500;
// met3 of another unit keeps 1.34 um from a capm in Magic's capm.11
const EDGE_GAP: i64 = 1300;
const VIA3_PITCH: i64 = 1600;

impl MimSpec {
    pub fn rows(&self) -> u32 {
        2
    }

    fn half_of(&self, row: u32, column: u32) -> usize {
        match self.placement {
            Placement::CommonCentroid => ((row + column) % 2) as usize,
            Placement::Interleaved => (column % 2) as usize,
            Placement::Rows => row as usize,
        }
    }

    /// The met3 sheet of each row whose plates all share one bottom-plate net, with that net,
    /// in the array's own coordinates.
    pub fn sheets(&self) -> Vec<(String, Rect)> {
        let mut sheets = Vec::new();
        for row in 0..self.rows() {
            let nets: Vec<&str> = (0..self.slots()).map(|slot| self.bottom_of(row, slot)).collect();
            if nets.iter().all(|n| *n == nets[0]) {
                let y0 = self.row_y0(row);
                let plate = Rect::new(0, y0, self.width(), y0 + self.unit_l).grow(tech::M3_ENCL_CAPM);
                sheets.push((nets[0].to_string(), plate));
            }
        }
        sheets
    }

    /// Dummy slots at each end of a row.
    fn lead(&self) -> u32 {
        if self.dummies {
            1
        } else {
            0
        }
    }

    /// Slots of a row, dummies included.
    fn slots(&self) -> u32 {
        self.columns + 2 * self.lead()
    }

    /// From the first capm to the last of a row.
    fn width(&self) -> i64 {
        self.slots() as i64 * (self.unit_w + UNIT_SPACE) - UNIT_SPACE
    }

    fn is_dummy(&self, slot: u32) -> bool {
        self.dummies && (slot == 0 || slot == self.slots() - 1)
    }

    /// The bottom-plate net of a slot, dummies included.
    fn bottom_of(&self, row: u32, slot: u32) -> &str {
        if self.is_dummy(slot) {
            &self.bottom[0]
        } else {
            &self.bottom[self.half_of(row, slot - self.lead())]
        }
    }

    fn channel_height(&self) -> i64 {
        2 * EDGE_GAP + 3 * BUS_GAP + 4 * BUS
    }

    fn row_y0(&self, row: u32) -> i64 {
        if row == 0 {
            0
        } else {
            self.unit_l + 2 * tech::M3_ENCL_CAPM + self.channel_height()
        }
    }

    pub fn ports(&self) -> Vec<String> {
        vec![
            self.bottom[0].clone(),
            self.bottom[1].clone(),
            self.top[0].clone(),
            self.top[1].clone(),
        ]
    }

    pub fn netlist(&self) -> Subckt {
        let mut devices = Vec::new();
        for half in 0..2 {
            for k in 0..self.units {
                devices.push(Device::Mim {
                    name: format!("c{}{}", ["a", "b"][half], k + 1),
                    model: MODEL.into(),
                    top: self.top[half].clone(),
                    bottom: self.bottom[half].clone(),
                    w_nm: self.unit_w,
                    l_nm: self.unit_l,
                });
            }
        }
        Subckt {
            name: self.cell.clone(),
            ports: self.ports(),
            devices,
        }
    }

    pub fn layout(&self) -> Cell {
        let mut cell = Cell::new(&self.cell);
        let pitch_x = self.unit_w + UNIT_SPACE;
        let plate = tech::M3_ENCL_CAPM;

        // channel between the rows: bottom net, two top nets, bottom net
        let channel_y0 = self.unit_l + plate;
        let bus_y = |k: i64| channel_y0 + EDGE_GAP + k * (BUS + BUS_GAP);
        // buses from the bottom: bottom[0], top[0], top[1], bottom[1]
        let bus_nets = [
            self.bottom[0].as_str(),
            self.top[0].as_str(),
            self.top[1].as_str(),
            self.bottom[1].as_str(),
        ];
        let bus_of = |net: &str| bus_nets.iter().position(|n| *n == net).expect("bus") as i64;

        let width = self.width();
        for (k, net) in bus_nets.iter().enumerate() {
            let y = bus_y(k as i64);
            let r = Rect::new(-plate, y, width + plate, y + BUS);
            cell.add(Layer::Met2, r);
            cell.add_port(net, Layer::Met2, Rect::new(-plate, y, -plate + BUS, y + BUS));
        }

        for row in 0..self.rows() {
            let (y0, upper) = (self.row_y0(row), row == 1);
            for slot in 0..self.slots() {
                let x0 = slot as i64 * pitch_x;
                let capm = Rect::new(x0, y0, x0 + self.unit_w, y0 + self.unit_l);
                // a dummy's top plate is tied to its bottom plate
                let bottom_net = self.bottom_of(row, slot);
                let top_net = if self.is_dummy(slot) { bottom_net } else { self.top[self.half_of(row, slot - self.lead())].as_str() };
                self.unit(&mut cell, capm, upper, row, bus_y(bus_of(bottom_net)), bus_y(bus_of(top_net)));

                // join the plate to its left neighbour where both are on one net
                if slot > 0 && self.bottom_of(row, slot - 1) == bottom_net {
                    let gap = Rect::new(x0 - UNIT_SPACE, y0, x0, y0 + self.unit_l).grow_xy(0, plate);
                    cell.add(Layer::Met3, gap);
                }
            }
        }
        cell
    }

    fn unit(&self, cell: &mut Cell, capm: Rect, upper: bool, row: u32, bottom_bus: i64, top_bus: i64) {
        let plate = capm.grow(tech::M3_ENCL_CAPM);
        cell.add(Layer::Capm, capm);
        cell.add(Layer::Met3, plate);
        cell.add(Layer::Met4, capm);

        // via3 array over the top plate
        let inner = capm.grow(-tech::CAPM_ENCL_VIA3);
        let (nx, ox) = cut_row(inner.width(), tech::VIA3, VIA3_PITCH - tech::VIA3);
        let (ny, oy) = cut_row(inner.height(), tech::VIA3, VIA3_PITCH - tech::VIA3);
        for i in 0..nx {
            for j in 0..ny {
                let x = inner.x0 + ox + i * VIA3_PITCH;
                let y = inner.y0 + oy + j * VIA3_PITCH;
                cell.add(Layer::Via3, Rect::new(x, y, x + tech::VIA3, y + tech::VIA3));
            }
        }

        // tabs into the channel, at x offsets that differ by row
        let quarter = self.unit_w / 4;
        let base = (row as i64) * 2 * quarter;
        let bottom_x = capm.x0 + base + quarter / 2 - TAB / 2;
        let top_x = capm.x0 + base + quarter + quarter / 2 - TAB / 2;
        let bottom_x = bottom_x.div_euclid(tech::GRID) * tech::GRID;
        let top_x = top_x.div_euclid(tech::GRID) * tech::GRID;
        let edge = if upper { plate.y0 } else { plate.y1 };
        let span = |bus: i64| {
            if upper {
                (bus, edge)
            } else {
                (edge, bus + BUS)
            }
        };

        let (b0, b1) = span(bottom_bus);
        cell.add(Layer::Met3, Rect::new(bottom_x, b0, bottom_x + TAB, b1));
        self.via2_pair(cell, bottom_x, bottom_bus);

        if bottom_bus == top_bus {
            // a dummy: top plate tied down to its own bottom-plate tab
            let v = tech::VIA3;
            let (vy, tab) = if upper {
                let vy = plate.y0 - 50 - v;
                (vy, Rect::new(bottom_x, vy - tech::M4_ENCL_VIA3, bottom_x + TAB, capm.y0))
            } else {
                let vy = plate.y1 + 50;
                (vy, Rect::new(bottom_x, capm.y1, bottom_x + TAB, vy + v + tech::M4_ENCL_VIA3))
            };
            cell.add(Layer::Met4, tab);
            let vx = bottom_x + (TAB - v) / 2;
            cell.add(Layer::Via3, Rect::new(vx, vy, vx + v, vy + v));
            return;
        }

        let top_edge = if upper { capm.y0 } else { capm.y1 };
        let (t0, t1) = if upper { (top_bus, top_edge) } else { (top_edge, top_bus + BUS) };
        cell.add(Layer::Met4, Rect::new(top_x, t0, top_x + TAB, t1));
        let landing = Rect::new(top_x, top_bus, top_x + TAB, top_bus + BUS);
        cell.add(Layer::Met3, landing);
        let v = tech::VIA3;
        let vy = top_bus + (BUS - v) / 2;
        let vx = top_x + tech::M3_ENCL_VIA3_END;
        cell.add(Layer::Via3, Rect::new(vx, vy, vx + v, vy + v));
        let v2 = tech::VIA2;
        let v2x = top_x + TAB - tech::M3_ENCL_VIA2 - 20 - v2;
        let v2y = top_bus + (BUS - v2) / 2;
        cell.add(Layer::Via2, Rect::new(v2x, v2y, v2x + v2, v2y + v2));
    }

    fn via2_pair(&self, cell: &mut Cell, x: i64, bus: i64) {
        let v = tech::VIA2;
        let y = bus + (BUS - v) / 2;
        let (n, off) = cut_row(TAB - 2 * tech::M3_ENCL_VIA2, v, tech::VIA2_SPACE);
        for k in 0..n {
            let vx = x + tech::M3_ENCL_VIA2 + off + k * (v + tech::VIA2_SPACE);
            cell.add(Layer::Via2, Rect::new(vx, y, vx + v, y + v));
        }
    }
}

/// Join two drive sheets of one net across the gap between them in met3, over the height that
/// they share, and give the join.
pub fn join_sheets(cell: &mut Cell, net: &str, left: &Rect, right: &Rect) -> Result<Rect, String> {
    let (y0, y1) = (left.y0.max(right.y0), left.y1.min(right.y1));
    if y1 - y0 < tech::M3_WIDTH {
        return Err(format!("two {net} sheets do not face each other across their gap"));
    }
    let join = Rect::new(left.x1, y0, right.x0, y1);
    cell.add(Layer::Met3, join);
    Ok(join)
}
