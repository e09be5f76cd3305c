//! sky130A layers and the rule values that the generators draw to.

/// A drawn layer with its GDS layer and datatype.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Dnwell,
    Nwell,
    Diff,
    Tap,
    Poly,
    Licon,
    Npc,
    Li,
    Mcon,
    Met1,
    Via1,
    Met2,
    Via2,
    Met3,
    Via3,
    Met4,
    Via4,
    Met5,
    Nsdm,
    Psdm,
    Lvtn,
    Capm,
    Cap2m,
}

impl Layer {
    pub const ALL: [Layer; 23] = [
        Layer::Dnwell,
        Layer::Nwell,
        Layer::Diff,
        Layer::Tap,
        Layer::Poly,
        Layer::Licon,
        Layer::Npc,
        Layer::Li,
        Layer::Mcon,
        Layer::Met1,
        Layer::Via1,
        Layer::Met2,
        Layer::Via2,
        Layer::Met3,
        Layer::Via3,
        Layer::Met4,
        Layer::Via4,
        Layer::Met5,
        Layer::Nsdm,
        Layer::Psdm,
        Layer::Lvtn,
        Layer::Capm,
        Layer::Cap2m,
    ];

    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Dnwell => (64, 18),
            Layer::Nwell => (64, 20),
            Layer::Diff => (65, 20),
            Layer::Tap => (65, 44),
            Layer::Poly => (66, 20),
            Layer::Licon => (66, 44),
            Layer::Npc => (95, 20),
            Layer::Li => (67, 20),
            Layer::Mcon => (67, 44),
            Layer::Met1 => (68, 20),
            Layer::Via1 => (68, 44),
            Layer::Met2 => (69, 20),
            Layer::Via2 => (69, 44),
            Layer::Met3 => (70, 20),
            Layer::Via3 => (70, 44),
            Layer::Met4 => (71, 20),
            Layer::Via4 => (71, 44),
            Layer::Met5 => (72, 20),
            Layer::Nsdm => (93, 44),
            Layer::Psdm => (94, 20),
            Layer::Lvtn => (125, 44),
            Layer::Capm => (89, 44),
            Layer::Cap2m => (97, 44),
        }
    }

    pub fn from_gds(layer: i16, datatype: i16) -> Option<Layer> {
        Layer::ALL.iter().copied().find(|l| l.gds() == (layer, datatype))
    }

    /// Label and pin datatypes, for the routing layers only.
    pub fn label_gds(self) -> Option<(i16, i16)> {
        match self {
            Layer::Li => Some((67, 5)),
            Layer::Met1 => Some((68, 5)),
            Layer::Met2 => Some((69, 5)),
            Layer::Met3 => Some((70, 5)),
            Layer::Met4 => Some((71, 5)),
            _ => None,
        }
    }

    pub fn pin_gds(self) -> Option<(i16, i16)> {
        self.label_gds().map(|(layer, _)| (layer, 16))
    }

    pub fn from_label_gds(layer: i16, texttype: i16) -> Option<Layer> {
        Layer::ALL
            .iter()
            .copied()
            .find(|l| l.label_gds() == Some((layer, texttype)))
    }
}

/// Manufacturing grid, nm.
pub const GRID: i64 = 5;

// rule values in nm, named after the kit's periphery rules

pub const DIFF_SPACE: i64 = 270; // difftap.3
pub const NWELL_ENCL_PDIFF: i64 = 180; // difftap.8
pub const NWELL_ENCL_NTAP: i64 = 180; // difftap.10
pub const NWELL_WIDTH: i64 = 840; // nwell.1
pub const NDIFF_TO_NWELL: i64 = 340; // difftap.9
pub const PTAP_TO_NWELL: i64 = 130; // difftap.11

pub const DNWELL_WIDTH: i64 = 3000; // dnwell.2
pub const DNWELL_SPACE: i64 = 6300; // dnwell.3
pub const NWELL_ENCL_DNWELL: i64 = 400; // nwell.5a
pub const DNWELL_ENCL_NWELL_HOLE: i64 = 1030; // nwell.6
pub const DNWELL_TO_NWELL: i64 = 4500; // nwell.7

pub const POLY_WIDTH: i64 = 150; // poly.1a
pub const POLY_SPACE: i64 = 210; // poly.2
pub const POLY_ENDCAP: i64 = 130; // poly.8
pub const DIFF_EXT_POLY: i64 = 250; // poly.7

pub const LICON: i64 = 170; // licon.1
pub const LICON_SPACE: i64 = 170; // licon.2
pub const DIFF_ENCL_LICON: i64 = 40; // licon.5a
pub const DIFF_ENCL_LICON_END: i64 = 60; // licon.5c
pub const TAP_ENCL_LICON_END: i64 = 120; // licon.7
pub const POLY_ENCL_LICON: i64 = 50; // licon.8
pub const POLY_ENCL_LICON_END: i64 = 80; // licon.8a
pub const POLY_LICON_TO_DIFF: i64 = 190; // licon.14
pub const POLY_LICON_TO_PDIFF: i64 = 235; // licon.9 with psdm.5a
pub const LICON_TO_GATE: i64 = 55; // licon.11
pub const NPC_ENCL_POLY_LICON: i64 = 100; // licon.13

pub const LI_WIDTH: i64 = 170; // li.1
pub const LI_SPACE: i64 = 170; // li.3
pub const LI_ENCL_LICON_END: i64 = 80; // li.5

pub const MCON: i64 = 170; // ct.1
pub const MCON_SPACE: i64 = 190; // ct.2

pub const M1_SPACE: i64 = 140; // m1.2
pub const M1_ENCL_MCON: i64 = 30; // m1.4
pub const M1_ENCL_MCON_END: i64 = 60; // m1.5

pub const VIA1: i64 = 150; // via.1a
pub const VIA1_SPACE: i64 = 170; // via.2
pub const M1_ENCL_VIA1: i64 = 55; // via.4a
pub const M1_ENCL_VIA1_END: i64 = 85; // via.5a
pub const M2_ENCL_VIA1: i64 = 55; // m2.4
pub const M2_ENCL_VIA1_END: i64 = 85; // m2.5
pub const M2_SPACE: i64 = 140; // m2.2

pub const VIA2: i64 = 200; // via2.1a
pub const VIA2_SPACE: i64 = 200; // via2.2
pub const M2_ENCL_VIA2: i64 = 40; // via2.4
pub const M2_ENCL_VIA2_END: i64 = 85; // via2.5
pub const M3_ENCL_VIA2: i64 = 65; // m3.4
pub const M3_WIDTH: i64 = 300; // m3.1
pub const M3_SPACE: i64 = 300; // m3.2

pub const VIA3: i64 = 200; // via3.1
pub const VIA3_SPACE: i64 = 200; // via3.2
pub const M3_ENCL_VIA3: i64 = 60; // via3.4
pub const M3_ENCL_VIA3_END: i64 = 90; // via3.5
pub const M4_ENCL_VIA3: i64 = 65; // m4.3
pub const M4_SPACE: i64 = 300; // m4.2
pub const M4_WIDE_SPACE: i64 = 400; // m4.5ab

pub const VIA4: i64 = 800; // via4.1
pub const VIA4_SPACE: i64 = 800; // via4.2
pub const M4_ENCL_VIA4: i64 = 190; // via4.4
pub const M5_ENCL_VIA4: i64 = 310; // m5.3

pub const IMPLANT_ENCL_DIFF: i64 = 125; // nsdm.? and psdm.? enclosure of diff and tap
pub const LVTN_ENCL_GATE: i64 = 180; // lvtn.4b

pub const CAPM_WIDTH: i64 = 1000; // capm.1
pub const CAPM_SPACE: i64 = 840; // capm.2a
pub const CAPM_PLATE_SPACE: i64 = 1200; // capm.2b, between bottom plates
pub const M3_ENCL_CAPM: i64 = 140; // capm.3
pub const CAPM_ENCL_VIA3: i64 = 140; // capm.4
pub const CAPM_TO_VIA3: i64 = 140; // capm.5
pub const CAPM_TO_M3: i64 = 500; // capm.11
// Magic's deck holds unrelated metal 1.34 um off a MIM plate, against the 0.5 um of the kit's rule
pub const CAPM_TO_M3_MAGIC: i64 = 1340; // capm.11

pub const CAP2M_SPACE: i64 = 840; // cap2m.2a
pub const M4_ENCL_CAP2M: i64 = 140; // cap2m.3
pub const CAP2M_ENCL_VIA4: i64 = 200; // cap2m.4
pub const CAP2M_TO_M4_MAGIC: i64 = 1340; // cap2m.11

/// Largest MIM unit side that the project draws, nm.
pub const MIM_UNIT_MAX: i64 = 30_000;

/// Smallest drawn channel length and finger width of the lvt switches, nm.
pub const MOS_L_MIN: i64 = 350;
pub const MOS_W_MIN: i64 = 420;
