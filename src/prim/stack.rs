//! Arrays of stacked MIM units: a cap_mim_m3_2 over each cap_mim_m3_1, sharing its metal4 plate.
//!
//! Three sheets cover the whole array: met3 under every capm on gnd, met4 over every capm and
//! under every cap2m on the array's net, and met5 over every cap2m on gnd.

use crate::geom::{cut_row, snap_up, Cell, Rect};
use crate::netlist::{Device, Subckt};
use crate::prim::mim;
use crate::tech::{self, Layer};

pub const UPPER_MODEL: &str = "sky130_fd_pr__cap_mim_m3_2";

#[derive(Clone, Debug, PartialEq)]
pub struct StackSpec {
    pub cell: String,
    pub unit_w: i64,
    pub unit_l: i64,
    pub columns: u32,
    pub rows: u32,
    /// The shared metal4 plate; both outer plates are on gnd.
    pub net: String,
}

// capm.2b between the met3 plates, each 0.14 um round its capm
const UNIT_SPACE: i64 = 1500;

// Via3 and via4 share one pitch, each via4 centred among four via3. Magic reads a via3 grown by
// 0.06 um and a via4 grown by 0.19 um as its MIM contacts, and reports cap2m.8 where the two
// cross, so the offset keeps 0.25 um between them.
const CONTACT_PITCH: i64 = 2000;

// port band above the top row
const CLEAR: i64 = 1500;
const GND_WIDTH: i64 = 3000;
const NET_WIDTH: i64 = 2000;
const BAND_GAP: i64 = 1500;
const LANDING: i64 = 1300;
const PAD: i64 = 1000;
const PAD_GAP: i64 = 500;
const CUT_MARGIN: i64 = 100;

const _: () = assert!(UNIT_SPACE >= tech::CAPM_PLATE_SPACE + 2 * tech::M3_ENCL_CAPM);
const _: () = assert!(UNIT_SPACE >= tech::CAP2M_SPACE);
const _: () = assert!(CONTACT_PITCH - tech::VIA4 >= tech::VIA4_SPACE);
const _: () = assert!(
    CONTACT_PITCH / 2 > tech::VIA3 / 2 + tech::M3_ENCL_VIA3 + tech::VIA4 / 2 + tech::M4_ENCL_VIA4
);
const _: () = assert!(BAND_GAP >= tech::M4_WIDE_SPACE);
const _: () = assert!((LANDING - tech::VIA4) / 2 >= tech::M4_ENCL_VIA4);

/// Least unit width: the port band lies over the first column.
pub const LEAST_UNIT_W: i64 = GND_WIDTH + BAND_GAP + NET_WIDTH;

/// Least unit length: two via3 rows with a via4 row between them.
pub fn least_unit_l() -> i64 {
    snap_up(2 * tech::CAPM_ENCL_VIA3 + tech::VIA3 + CONTACT_PITCH)
}

impl StackSpec {
    pub fn ports(&self) -> Vec<String> {
        vec![self.net.clone(), "gnd".into()]
    }

    pub fn netlist(&self) -> Subckt {
        let mut devices = Vec::new();
        for k in 1..=self.columns * self.rows {
            devices.push(Device::Mim {
                name: format!("c1_{k}"),
                model: mim::MODEL.into(),
                top: self.net.clone(),
                bottom: "gnd".into(),
                w_nm: self.unit_w,
                l_nm: self.unit_l,
            });
            devices.push(Device::Mim {
                name: format!("c2_{k}"),
                model: UPPER_MODEL.into(),
                top: "gnd".into(),
                bottom: self.net.clone(),
                w_nm: self.unit_w,
                l_nm: self.unit_l,
            });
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
        let pitch_y = self.unit_l + UNIT_SPACE;
        let array = Rect::new(
            0,
            0,
            self.columns as i64 * pitch_x - UNIT_SPACE,
            self.rows as i64 * pitch_y - UNIT_SPACE,
        );

        // shared plates
        let sheet = array.grow(tech::M3_ENCL_CAPM.max(tech::M4_ENCL_CAP2M));
        cell.add(Layer::Met3, sheet);
        cell.add(Layer::Met4, sheet);
        for row in 0..self.rows as i64 {
            for column in 0..self.columns as i64 {
                let (x, y) = (column * pitch_x, row * pitch_y);
                self.unit(&mut cell, Rect::new(x, y, x + self.unit_w, y + self.unit_l));
            }
        }

        // band rows, clear of every plate by Magic's capm.11 and cap2m.11
        let top = array.y1;
        let landing_y0 = top + CLEAR.max(tech::CAPM_TO_M3_MAGIC).max(tech::CAP2M_TO_M4_MAGIC);
        let landing_y1 = landing_y0 + LANDING;
        let pad_y0 = landing_y1 + PAD_GAP;
        let pad_y1 = pad_y0 + PAD;

        // gnd tab of the lower plate, lifted to met5 by a met4 island
        let gnd = Rect::new(0, top, GND_WIDTH, pad_y1);
        cell.add(Layer::Met3, gnd);
        let island = Rect::new(gnd.x0, landing_y0, gnd.x1, landing_y1);
        cell.add(Layer::Met4, island);
        let margin = (LANDING - tech::VIA4) / 2;
        let (x, y) = (island.x0 + margin, island.y0 + margin);
        let via4 = Rect::new(x, y, x + tech::VIA4, y + tech::VIA4);
        cell.add(Layer::Via4, via4);
        let drop = Rect::new(via4.x1 + margin, island.y0, island.x1, island.y1);
        cuts(&mut cell, Layer::Via3, drop.grow(-CUT_MARGIN), tech::VIA3, tech::VIA3_SPACE);
        let met5_top = snap_up(via4.y1 + tech::M5_ENCL_VIA4);
        cell.add(Layer::Met5, Rect::new(sheet.x0, sheet.y0, sheet.x1, met5_top));

        // net tab of the shared plate, dropped to a met3 landing
        let net_x0 = GND_WIDTH + BAND_GAP;
        let tab = Rect::new(net_x0, top, net_x0 + NET_WIDTH, landing_y1);
        cell.add(Layer::Met4, tab);
        let landing = Rect::new(tab.x0, landing_y0, tab.x1, pad_y1);
        cell.add(Layer::Met3, landing);
        let drop = Rect::new(tab.x0, landing_y0, tab.x1, landing_y1);
        cuts(&mut cell, Layer::Via3, drop.grow(-CUT_MARGIN), tech::VIA3, tech::VIA3_SPACE);

        // pads on the top edge
        for (name, x0, x1) in [("gnd", gnd.x0, gnd.x1), (self.net.as_str(), landing.x0, landing.x1)] {
            let pad = Rect::new(x0, pad_y0, x1, pad_y1);
            cell.add(Layer::Met2, pad);
            cuts(&mut cell, Layer::Via2, pad.grow(-CUT_MARGIN), tech::VIA2, tech::VIA2_SPACE);
            cell.add_port(name, Layer::Met2, pad);
        }
        cell
    }

    fn unit(&self, cell: &mut Cell, plate: Rect) {
        cell.add(Layer::Capm, plate);
        cell.add(Layer::Cap2m, plate);

        let inner = plate.grow(-tech::CAPM_ENCL_VIA3);
        let (nx, ox) = cut_row(inner.width(), tech::VIA3, CONTACT_PITCH - tech::VIA3);
        let (ny, oy) = cut_row(inner.height(), tech::VIA3, CONTACT_PITCH - tech::VIA3);
        debug_assert!(nx >= 2 && ny >= 2);
        for i in 0..nx {
            for j in 0..ny {
                let x = inner.x0 + ox + i * CONTACT_PITCH;
                let y = inner.y0 + oy + j * CONTACT_PITCH;
                cell.add(Layer::Via3, Rect::new(x, y, x + tech::VIA3, y + tech::VIA3));
                if i + 1 < nx && j + 1 < ny {
                    let centre = tech::VIA3 / 2 + CONTACT_PITCH / 2;
                    cell.add(Layer::Via4, Rect::centred(x + centre, y + centre, tech::VIA4, tech::VIA4));
                }
            }
        }
    }
}

/// A centred array of square cuts filling `area`.
fn cuts(cell: &mut Cell, layer: Layer, area: Rect, cut: i64, space: i64) {
    let (nx, ox) = cut_row(area.width(), cut, space);
    let (ny, oy) = cut_row(area.height(), cut, space);
    for i in 0..nx {
        for j in 0..ny {
            let x = area.x0 + ox + i * (cut + space);
            let y = area.y0 + oy + j * (cut + space);
            cell.add(layer, Rect::new(x, y, x + cut, y + cut));
        }
    }
}
