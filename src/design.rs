//! Cell descriptions in TOML, read with messages that name the file, the key and the reason.

use std::collections::BTreeSet;
use std::fmt;
use std::path::{Path, PathBuf};

use crate::geom::Cell;
use crate::netlist::Subckt;
use crate::prim::mim::{self, MimSpec};
use crate::prim::mos::Polarity;
use crate::prim::pair::{self, PairSpec};
use crate::prim::stack::{self, StackSpec};
use crate::aux_ladder::AuxLadderSpec;
use crate::ladder::LadderSpec;
use crate::split::{SplitKind, SplitStageSpec};
use crate::stage::{ConvStageSpec, DeepWellSpec, SwitchesSpec};
use crate::prim::device::MosSize;
use crate::tech;

#[derive(Debug, Clone, PartialEq)]
pub struct DesignError {
    pub file: PathBuf,
    pub key: String,
    pub reason: String,
}

impl fmt::Display for DesignError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}: key '{}': {}", self.file.display(), self.key, self.reason)
    }
}

impl std::error::Error for DesignError {}

#[derive(Clone, Debug, PartialEq)]
pub enum Design {
    Pair(PairSpec),
    Mim(MimSpec),
    Switches(SwitchesSpec),
    ConvStage(ConvStageSpec),
    SplitStage(SplitStageSpec),
    Ladder(LadderSpec),
    AuxLadder(AuxLadderSpec),
    Stack(StackSpec),
}

impl Design {
    pub fn cell_name(&self) -> &str {
        match self {
            Design::Pair(p) => &p.cell,
            Design::Mim(m) => &m.cell,
            Design::Switches(s) => &s.cell,
            Design::ConvStage(s) => &s.cell,
            Design::SplitStage(s) => &s.cell,
            Design::Ladder(l) => &l.cell,
            Design::AuxLadder(l) => &l.cell,
            Design::Stack(s) => &s.cell,
        }
    }

    pub fn layout(&self) -> Cell {
        match self {
            Design::Pair(p) => p.layout(),
            Design::Mim(m) => m.layout(),
            Design::Switches(s) => s.layout(),
            Design::ConvStage(s) => s.layout(),
            Design::SplitStage(s) => s.layout(),
            Design::Ladder(l) => l.layout(),
            Design::AuxLadder(l) => l.layout(),
            Design::Stack(s) => s.layout(),
        }
    }

    /// Every subcircuit of the cell's netlist file, the cell itself last.
    pub fn subckts(&self) -> Vec<Subckt> {
        match self {
            Design::Ladder(l) => l.subckts(),
            Design::AuxLadder(l) => l.subckts(),
            other => vec![other.netlist()],
        }
    }

    pub fn netlist(&self) -> Subckt {
        match self {
            Design::Pair(p) => p.netlist(),
            Design::Mim(m) => m.netlist(),
            Design::Switches(s) => s.netlist(),
            Design::ConvStage(s) => s.netlist(),
            Design::SplitStage(s) => s.netlist(),
            Design::Ladder(l) => l.netlist(),
            Design::AuxLadder(l) => l.netlist(),
            Design::Stack(s) => s.netlist(),
        }
    }
}

struct Reader<'a> {
    file: &'a Path,
    /// Dotted path of this table, empty at the top.
    prefix: String,
    table: toml::Table,
    used: BTreeSet<String>,
}

impl<'a> Reader<'a> {
    fn err(&self, key: &str, reason: impl Into<String>) -> DesignError {
        DesignError {
            file: self.file.to_path_buf(),
            key: format!("{}{key}", self.prefix),
            reason: reason.into(),
        }
    }

    fn table(&mut self, key: &str) -> Result<Reader<'a>, DesignError> {
        match self.get(key)? {
            toml::Value::Table(table) => Ok(Reader {
                file: self.file,
                prefix: format!("{}{key}.", self.prefix),
                table,
                used: BTreeSet::new(),
            }),
            other => Err(self.err(key, format!("expected a table, found {}", other.type_str()))),
        }
    }

    /// A net name: letters, digits and _.
    fn net(&mut self, key: &str) -> Result<String, DesignError> {
        let name = self.string(key)?;
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            return Err(self.err(key, format!("'{name}' is not a net name (letters, digits, _)")));
        }
        Ok(name)
    }

    fn get(&mut self, key: &str) -> Result<toml::Value, DesignError> {
        self.used.insert(key.to_string());
        match self.table.get(key) {
            Some(v) => Ok(v.clone()),
            None => Err(self.err(key, "missing")),
        }
    }

    fn string(&mut self, key: &str) -> Result<String, DesignError> {
        match self.get(key)? {
            toml::Value::String(s) => Ok(s),
            other => Err(self.err(key, format!("expected a string, found {}", other.type_str()))),
        }
    }

    fn boolean(&mut self, key: &str) -> Result<bool, DesignError> {
        match self.get(key)? {
            toml::Value::Boolean(b) => Ok(b),
            other => Err(self.err(key, format!("expected true or false, found {}", other.type_str()))),
        }
    }

    fn count(&mut self, key: &str, least: i64) -> Result<u32, DesignError> {
        let v = match self.get(key)? {
            toml::Value::Integer(i) => i,
            other => return Err(self.err(key, format!("expected an integer, found {}", other.type_str()))),
        };
        if v < least || v > 10_000 {
            return Err(self.err(key, format!("{v} is out of range ({least} to 10000)")));
        }
        Ok(v as u32)
    }

    /// A length in um, returned in nm, on the manufacturing grid.
    fn length(&mut self, key: &str) -> Result<i64, DesignError> {
        let um = match self.get(key)? {
            toml::Value::Float(f) => f,
            toml::Value::Integer(i) => i as f64,
            other => return Err(self.err(key, format!("expected a length in um, found {}", other.type_str()))),
        };
        if !um.is_finite() || um <= 0.0 || um > 10_000.0 {
            return Err(self.err(key, format!("{um} um is not a positive length")));
        }
        let nm = um * 1000.0;
        let rounded = nm.round();
        if (nm - rounded).abs() > 1e-6 || (rounded as i64) % tech::GRID != 0 {
            return Err(self.err(
                key,
                format!("{um} um is off the {} nm manufacturing grid", tech::GRID),
            ));
        }
        Ok(rounded as i64)
    }

    fn finish(&self) -> Result<(), DesignError> {
        for key in self.table.keys() {
            if !self.used.contains(key) {
                return Err(self.err(key, "unknown key"));
            }
        }
        Ok(())
    }
}

/// Reads and checks one description; nothing is built from a description that fails.
pub fn parse(file: &Path, text: &str) -> Result<Design, DesignError> {
    let table: toml::Table = text.parse().map_err(|e: toml::de::Error| DesignError {
        file: file.to_path_buf(),
        key: "(file)".into(),
        reason: format!("not valid TOML: {}", e.message()),
    })?;
    let mut r = Reader {
        file,
        prefix: String::new(),
        table,
        used: BTreeSet::new(),
    };
    let cell = r.string("cell")?;
    if cell.is_empty() || !cell.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        return Err(r.err("cell", format!("'{cell}' is not a cell name (letters, digits, _)")));
    }
    let kind = r.string("kind")?;
    let design = match kind.as_str() {
        "pair" => Design::Pair(parse_pair(&mut r, cell, Rail::Own)?),
        "mim_pair" => Design::Mim(parse_mim(&mut r, cell)?),
        "switches" => Design::Switches(parse_switches(&mut r, cell)?),
        "conv_stage" => Design::ConvStage(parse_conv_stage(&mut r, cell)?),
        "conv_ladder" => Design::Ladder(parse_ladder(&mut r, cell)?),
        "aux_ladder" => Design::AuxLadder(parse_aux_ladder(&mut r, cell)?),
        "mim_stack" => Design::Stack(parse_stack(&mut r, cell)?),
        "split_stage_first" => Design::SplitStage(parse_split_stage(&mut r, cell, SplitKind::First)?),
        "split_stage_upper" => Design::SplitStage(parse_split_stage(&mut r, cell, SplitKind::Upper)?),
        "plain_stage_last" => Design::SplitStage(parse_split_stage(&mut r, cell, SplitKind::Last)?),
        other => return Err(r.err(
            "kind",
            format!("unknown kind '{other}' (pair, mim_pair, switches, conv_stage, mim_stack, conv_ladder, aux_ladder, split_stage_first, split_stage_upper, plain_stage_last)"),
        )),
    };
    r.finish()?;
    Ok(design)
}

/// Where a pair's sources go.
#[derive(Clone, Copy)]
enum Rail {
    /// vl for NMOS, vh for PMOS
    Own,
    /// the body net
    Body,
}

/// Fingers of one device, in pairs round a shared drain, and the dummies at each end.
fn parse_fingers(r: &mut Reader) -> Result<(u32, u32), DesignError> {
    let fingers = r.count("fingers", 2)?;
    if fingers % 2 != 0 {
        return Err(r.err("fingers", format!("{fingers} is odd; fingers come in pairs around a shared drain")));
    }
    let dummies = r.count("dummies", 1)?;
    Ok((fingers, dummies))
}

/// The device and its channel: model, L and finger width.
fn parse_channel(r: &mut Reader) -> Result<(Polarity, i64, i64), DesignError> {
    let device = r.string("device")?;
    let polarity = match device.as_str() {
        "sky130_fd_pr__nfet_01v8_lvt" => Polarity::N,
        "sky130_fd_pr__pfet_01v8_lvt" => Polarity::P,
        other => {
            return Err(r.err(
                "device",
                format!("unknown device '{other}' (sky130_fd_pr__nfet_01v8_lvt, sky130_fd_pr__pfet_01v8_lvt)"),
            ))
        }
    };
    let l = r.length("l_um")?;
    if l < tech::MOS_L_MIN {
        return Err(r.err("l_um", format!("{} um is under the 0.35 um least L of {device}", l as f64 / 1000.0)));
    }
    let finger_w = r.length("finger_w_um")?;
    if finger_w < tech::MOS_W_MIN {
        return Err(r.err(
            "finger_w_um",
            format!("{} um is under the 0.42 um least finger width of {device}", finger_w as f64 / 1000.0),
        ));
    }
    if finger_w < 1_000 {
        return Err(r.err(
            "finger_w_um",
            format!("{} um leaves no room for the drawn contacts (1 um least)", finger_w as f64 / 1000.0),
        ));
    }
    Ok((polarity, l, finger_w))
}

fn parse_pair(r: &mut Reader, cell: String, rail: Rail) -> Result<PairSpec, DesignError> {
    let (polarity, l, finger_w) = parse_channel(r)?;
    let (fingers, dummies) = parse_fingers(r)?;
    let placement = match r.string("placement")?.as_str() {
        "common_centroid" => {
            if (fingers / 2) % 2 != 0 {
                return Err(r.err(
                    "placement",
                    format!("common_centroid needs an even number of two-finger units; {fingers} fingers give {}", fingers / 2),
                ));
            }
            pair::Placement::CommonCentroid
        }
        "interleaved" => pair::Placement::Interleaved,
        other => return Err(r.err("placement", format!("unknown placement '{other}' (common_centroid, interleaved)"))),
    };
    let body = r.net("body")?;
    if body == "a" || body == "b" {
        return Err(r.err("body", format!("'{body}' is a drain net of the pair")));
    }
    // a stage's NMOS pair has its sources on its body net: vl, or gnd in the first stage
    let rail = match (rail, polarity) {
        (Rail::Body, _) => body.clone(),
        (Rail::Own, Polarity::N) => "vl".into(),
        (Rail::Own, Polarity::P) => "vh".into(),
    };
    let spec = PairSpec {
        cell,
        polarity,
        l,
        finger_w,
        fingers,
        dummies,
        placement,
        rail,
        body,
    };
    let key = if spec.body == spec.rail() { "finger_w_um" } else { "body" };
    spec.array().try_draw(&spec.cell).map_err(|reason| r.err(key, reason))?;
    Ok(spec)
}

fn parse_switches(r: &mut Reader, cell: String) -> Result<SwitchesSpec, DesignError> {
    let mut pairs = Vec::new();
    for (key, want) in [("nmos", Polarity::N), ("pmos", Polarity::P)] {
        let mut sub = r.table(key)?;
        let pair = parse_pair(&mut sub, format!("{cell}_{key}"), Rail::Own)?;
        if pair.polarity != want {
            return Err(sub.err("device", format!("{} is not an {key} device", pair.polarity.model())));
        }
        sub.finish()?;
        pairs.push(pair);
    }
    let pmos = pairs.pop().expect("two pairs");
    let nmos = pairs.pop().expect("two pairs");

    // a body on a net of the other pair would need a wire that this cell does not draw
    for (key, pair, other) in [("nmos", &nmos, &pmos), ("pmos", &pmos, &nmos)] {
        if pair.body != pair.rail() && (pair.body == other.rail() || pair.body == other.body) {
            return Err(r.err(
                &format!("{key}.body"),
                format!("'{}' is a net of the other pair; a separate body needs a net of its own", pair.body),
            ));
        }
    }
    Ok(SwitchesSpec { cell, nmos, pmos })
}

fn parse_conv_stage(r: &mut Reader, cell: String) -> Result<ConvStageSpec, DesignError> {
    // the deep n-well decides where the NMOS body may go
    let deep_well = if r.table.contains_key("dnwell") { Some(parse_deep_well(r)?) } else { None };
    let want = if deep_well.is_some() { "vl" } else { "gnd" };
    let nmos = parse_stage_nmos(r, &cell, want, |other| match deep_well {
        None => format!("'{other}' is not gnd; without a [dnwell] table the NMOS sits on the substrate, which is gnd, and its sources go there too"),
        Some(_) => format!("'{other}' is not vl; the isolated p-well of an upper stage is tied to its vl"),
    })?;
    let pmos = parse_stage_pmos(r, &cell)?;
    let pump = parse_pump(r, &cell)?;
    let spec = ConvStageSpec {
        cell,
        nmos,
        pmos,
        pump,
        deep_well,
    };
    spec.check_fit().map_err(|(key, reason)| r.err(&format!("pump.{key}"), reason))?;
    Ok(spec)
}

fn parse_deep_well(r: &mut Reader) -> Result<DeepWellSpec, DesignError> {
    let mut sub = r.table("dnwell")?;
    let ring = sub.net("ring")?;
    if ring != "vh" {
        return Err(sub.err(
            "ring",
            format!("'{ring}' is not vh; the ring must stay above both the p-well at vl and the substrate at every phase, and vh is the net that the stage draws to it"),
        ));
    }
    let guard = parse_guard(&mut sub)?;
    sub.finish()?;
    Ok(DeepWellSpec { ring, guard })
}

fn parse_guard(sub: &mut Reader) -> Result<String, DesignError> {
    let guard = sub.net("guard")?;
    if guard != "gnd" {
        return Err(sub.err("guard", format!("'{guard}' is not gnd; a p-tap outside the deep n-well is on the substrate, which is gnd")));
    }
    Ok(guard)
}

/// The [nmos] table of a stage, whose body and sources must be on `want`.
fn parse_stage_nmos(
    r: &mut Reader,
    cell: &str,
    want: &str,
    reason: impl Fn(&str) -> String,
) -> Result<PairSpec, DesignError> {
    let mut sub = r.table("nmos")?;
    let nmos = parse_pair(&mut sub, format!("{cell}_nmos"), Rail::Body)?;
    if nmos.polarity != Polarity::N {
        return Err(sub.err("device", format!("{} is not an nmos device", nmos.polarity.model())));
    }
    if nmos.body != want {
        return Err(sub.err("body", reason(&nmos.body)));
    }
    sub.finish()?;
    Ok(nmos)
}

fn parse_stage_pmos(r: &mut Reader, cell: &str) -> Result<PairSpec, DesignError> {
    let mut sub = r.table("pmos")?;
    let pmos = parse_pair(&mut sub, format!("{cell}_pmos"), Rail::Own)?;
    if pmos.polarity != Polarity::P {
        return Err(sub.err("device", format!("{} is not a pmos device", pmos.polarity.model())));
    }
    if pmos.body != "vh" {
        return Err(sub.err("body", format!("'{}' is not vh; the n-well of a conventional stage's PMOS is on vh", pmos.body)));
    }
    sub.finish()?;
    Ok(pmos)
}

fn parse_pump(r: &mut Reader, cell: &str) -> Result<MimSpec, DesignError> {
    let mut sub = r.table("pump")?;
    let pump = parse_mim(&mut sub, format!("{cell}_pump"))?;
    sub.finish()?;
    Ok(pump)
}

fn parse_ladder(r: &mut Reader, cell: String) -> Result<LadderSpec, DesignError> {
    let stages = r.count("stages", 2)?;
    if stages > 10 {
        return Err(r.err("stages", format!("{stages} is over the 10 stages that the tiler lays in one row")));
    }
    let deep_well = parse_deep_well(r)?;
    let nmos = parse_stage_nmos(r, &cell, "vl", |other| {
        format!("'{other}' is not vl; every stage ties its NMOS body to its own vl, which is gnd in the first stage")
    })?;
    let pmos = parse_stage_pmos(r, &cell)?;
    let pump = parse_pump(r, &cell)?;

    let mut on_substrate = nmos.clone();
    on_substrate.body = "gnd".into();
    on_substrate.rail = "gnd".into();
    let first = ConvStageSpec {
        cell: format!("{cell}_first"),
        nmos: on_substrate,
        pmos: pmos.clone(),
        pump: pump.clone(),
        deep_well: None,
    };
    let upper = ConvStageSpec {
        cell: format!("{cell}_upper"),
        nmos,
        pmos,
        pump,
        deep_well: Some(deep_well),
    };
    for stage in [&first, &upper] {
        stage.check_fit().map_err(|(key, reason)| r.err(&format!("pump.{key}"), reason))?;
    }

    let mut sub = r.table("storage")?;
    let storage = parse_stack_units(&mut sub, format!("{cell}_storage"), "n1".into())?;
    sub.finish()?;
    let mut sub = r.table("reservoir")?;
    let reservoir = parse_stack_units(&mut sub, format!("{cell}_reservoir"), "out".into())?;
    sub.finish()?;

    let spec = LadderSpec {
        cell,
        stages,
        first,
        upper,
        storage,
        reservoir,
    };
    spec.draw().map_err(|reason| r.err("reservoir", reason))?;
    Ok(spec)
}

fn parse_aux_ladder(r: &mut Reader, cell: String) -> Result<AuxLadderSpec, DesignError> {
    if let Some(toml::Value::Integer(v)) = r.table.get("stages") {
        if *v < 2 {
            return Err(r.err("stages", format!("{v} stages; an auxiliary-path ladder has at least 2, a split first stage and a plain last stage")));
        }
    }
    let stages = r.count("stages", 2)?;
    if stages > 10 {
        return Err(r.err("stages", format!("{stages} is over the 10 stages that the tiler draws")));
    }
    if stages == 2 && r.table.contains_key("upper") {
        return Err(r.err("upper", "a ladder of 2 stages has no split upper stage"));
    }
    let first = parse_aux_place(r, &cell, "first", SplitKind::First, "stage 1 takes the drive on the substrate")?;
    let upper = if stages > 2 {
        let why = "stages 2 to N-1 sit on the halves below and have halves of their own";
        Some(parse_aux_place(r, &cell, "upper", SplitKind::Upper, why)?)
    } else {
        None
    };
    let last = parse_aux_place(r, &cell, "last", SplitKind::Last, "stage N feeds out and has no split halves")?;
    let mut sub = r.table("reservoir")?;
    let reservoir = parse_stack_units(&mut sub, format!("{cell}_reservoir"), "out".into())?;
    sub.finish()?;
    let spec = AuxLadderSpec { cell, stages, first, upper, last, reservoir };
    // the drive runs on the met3 sheets of the capacitor rows, one half a row
    for (place, stage) in [("first", Some(&spec.first)), ("upper", spec.upper.as_ref()), ("last", Some(&spec.last))] {
        let Some(stage) = stage else { continue };
        for (table, array) in [("pump", Some(&stage.pump)), ("split", stage.split.as_ref())] {
            if let Some(array) = array {
                if array.placement != mim::Placement::Rows {
                    return Err(r.err(
                        &format!("{place}.{table}.placement"),
                        "not rows; the ladder's drive runs on a met3 sheet under each row of plates, so each half needs a row of its own",
                    ));
                }
            }
        }
    }
    let key = if spec.upper.is_some() { "upper" } else { "reservoir" };
    spec.draw().map_err(|reason| r.err(key, reason))?;
    Ok(spec)
}

/// The stage table at `place` of an auxiliary-path ladder, which must be of the kind `want`.
fn parse_aux_place(r: &mut Reader, cell: &str, place: &str, want: SplitKind, why: &str) -> Result<SplitStageSpec, DesignError> {
    let mut sub = r.table(place)?;
    let kind = sub.string("kind")?;
    let found = match kind.as_str() {
        "split_stage_first" => SplitKind::First,
        "split_stage_upper" => SplitKind::Upper,
        "plain_stage_last" => SplitKind::Last,
        other => return Err(sub.err("kind", format!("unknown stage kind '{other}' (split_stage_first, split_stage_upper, plain_stage_last)"))),
    };
    if found != want {
        return Err(sub.err("kind", format!("'{kind}' cannot stand in the {place} place, which takes a {}: {why}", want.name())));
    }
    let stage = parse_split_stage(&mut sub, format!("{cell}_{place}"), found)?;
    sub.finish()?;
    Ok(stage)
}

fn parse_mim(r: &mut Reader, cell: String) -> Result<MimSpec, DesignError> {
    let device = r.string("device")?;
    if device != mim::MODEL {
        return Err(r.err("device", format!("unknown device '{device}' ({})", mim::MODEL)));
    }
    let unit_w = r.length("unit_w_um")?;
    let unit_l = r.length("unit_l_um")?;
    for (key, v) in [("unit_w_um", unit_w), ("unit_l_um", unit_l)] {
        if v > tech::MIM_UNIT_MAX {
            return Err(r.err(key, format!("{} um is over the 30 um largest unit", v as f64 / 1000.0)));
        }
        if v < 8_000 {
            return Err(r.err(key, format!("{} um is under the 8 um least unit that the channel taps fit", v as f64 / 1000.0)));
        }
    }
    let units = r.count("units", 1)?;
    let columns = r.count("columns", 1)?;
    if units * 2 != columns * 2 {
        return Err(r.err(
            "columns",
            format!("two rows of {columns} hold {} units, not the {} of two halves of {units}", columns * 2, units * 2),
        ));
    }
    let placement = match r.string("placement")?.as_str() {
        "common_centroid" => mim::Placement::CommonCentroid,
        "interleaved" => mim::Placement::Interleaved,
        "rows" => mim::Placement::Rows,
        other => return Err(r.err("placement", format!("unknown placement '{other}' (common_centroid, interleaved, rows)"))),
    };
    // common centroid alternates the halves between the rows too, so an odd count still splits evenly
    if columns % 2 != 0 && placement == mim::Placement::Interleaved {
        return Err(r.err(
            "columns",
            format!("{columns} interleaved columns split unevenly between the halves; the count must be even"),
        ));
    }
    let dummies = r.boolean("dummies")?;
    Ok(MimSpec {
        cell,
        unit_w,
        unit_l,
        units,
        columns,
        placement,
        dummies,
        bottom: ["inp".into(), "inn".into()],
        top: ["a".into(), "b".into()],
    })
}

fn parse_stack(r: &mut Reader, cell: String) -> Result<StackSpec, DesignError> {
    let spec = parse_stack_units(r, cell, String::new())?;
    let net = r.net("net")?;
    // ngspice and netgen read node names without case, and 0 as ground
    if net.eq_ignore_ascii_case("gnd") || net == "0" {
        return Err(r.err("net", format!("'{net}' is ground; both outer plates are on gnd, and net names the shared metal4 plate")));
    }
    Ok(StackSpec { net, ..spec })
}

/// The units of a stacked array whose shared plate is on `net`.
fn parse_stack_units(r: &mut Reader, cell: String, net: String) -> Result<StackSpec, DesignError> {
    for (key, model, plate) in [("device_lower", mim::MODEL, "lower"), ("device_upper", stack::UPPER_MODEL, "upper")] {
        let device = r.string(key)?;
        if device != model {
            return Err(r.err(key, format!("'{device}' is not {model}, the {plate} device of a stacked unit")));
        }
    }
    let unit_w = r.length("unit_w_um")?;
    let unit_l = r.length("unit_l_um")?;
    let um = |nm: i64| nm as f64 / 1000.0;
    for (key, v) in [("unit_w_um", unit_w), ("unit_l_um", unit_l)] {
        if v > tech::MIM_UNIT_MAX {
            return Err(r.err(key, format!("{} um is over the 30 um largest unit", um(v))));
        }
    }
    if unit_w < stack::LEAST_UNIT_W {
        return Err(r.err(
            "unit_w_um",
            format!("{} um is under the {} um least unit width, which the port band over the first column needs", um(unit_w), um(stack::LEAST_UNIT_W)),
        ));
    }
    if unit_l < stack::least_unit_l() {
        return Err(r.err(
            "unit_l_um",
            format!("{} um is under the {} um least unit length, which holds two via3 rows with a via4 row between them", um(unit_l), um(stack::least_unit_l())),
        ));
    }
    let columns = r.count("columns", 1)?;
    let rows = r.count("rows", 1)?;
    Ok(StackSpec {
        cell,
        unit_w,
        unit_l,
        columns,
        rows,
        net,
    })
}

/// A transistor drawn alone: fingers in units of two round a shared drain, with dummies.
fn parse_single(r: &mut Reader, want: Polarity) -> Result<MosSize, DesignError> {
    let (polarity, l, finger_w) = parse_channel(r)?;
    if polarity != want {
        let what = if want == Polarity::N { "an nmos" } else { "a pmos" };
        return Err(r.err("device", format!("{} is not {what} device", polarity.model())));
    }
    let (fingers, dummies) = parse_fingers(r)?;
    Ok(MosSize { polarity, l, finger_w, fingers, dummies, placement: None })
}

/// A selector pair's size and the two nets that it chooses between, which must be `want`.
fn parse_selector(r: &mut Reader, kind: SplitKind, want: [&str; 2], well: &str) -> Result<MosSize, DesignError> {
    let (polarity, l, finger_w) = parse_channel(r)?;
    if polarity != Polarity::P {
        return Err(r.err("device", format!("{} is not a pmos device; a selector sits in the n-well that it drives", polarity.model())));
    }
    let fingers = r.count("fingers", 1)?;
    let sources = match r.get("sources")? {
        toml::Value::Array(items) => items,
        other => return Err(r.err("sources", format!("expected a list of two nets, found {}", other.type_str()))),
    };
    let mut nets = Vec::new();
    for item in &sources {
        let toml::Value::String(net) = item else {
            return Err(r.err("sources", format!("expected a list of two nets, found a {} in it", item.type_str())));
        };
        if !kind.nets().contains(&net.as_str()) {
            return Err(r.err("sources", format!("'{net}' is not a net of a {} ({})", kind.name(), kind.nets().join(", "))));
        }
        nets.push(net.as_str());
    }
    nets.sort();
    let mut wanted = want.to_vec();
    wanted.sort();
    if nets != wanted {
        return Err(r.err(
            "sources",
            format!("[{}] is not [{}]; the selectors hold {well} at the higher of {} and {}", nets.join(", "), want.join(", "), want[0], want[1]),
        ));
    }
    Ok(MosSize { polarity, l, finger_w, fingers, dummies: 0, placement: None })
}

fn parse_split_stage(r: &mut Reader, cell: String, kind: SplitKind) -> Result<SplitStageSpec, DesignError> {
    let stage = kind.name();
    let has = |r: &Reader, key: &str| r.table.contains_key(key);
    if kind.deep() && !has(r, "dnwell") {
        return Err(r.err("dnwell", format!("missing; a {stage} has its NMOS in isolated p-wells, which need a deep n-well")));
    }
    if !kind.deep() && has(r, "dnwell") {
        return Err(r.err("dnwell", format!("a {stage} has its NMOS on the substrate and no deep n-well")));
    }
    if !kind.split() {
        if has(r, "split") {
            return Err(r.err("split", format!("a {stage} has no split capacitor; its PMOS feed out")));
        }
        if has(r, "selector") {
            return Err(r.err("selector", format!("a {stage} has no split n-wells to select; its n-well is on out")));
        }
    }

    // nmos
    let nmos = if kind.deep() {
        let mut sub = r.table("nmos")?;
        let size = parse_single(&mut sub, Polarity::N)?;
        let body = sub.net("body")?;
        if body != "vla" {
            return Err(sub.err(
                "body",
                format!("'{body}' is not vla; each NMOS of a {stage} sits in a p-well of its own on its source (vla for mn1, and vlb for mn2)"),
            ));
        }
        sub.finish()?;
        size
    } else {
        let pair = parse_stage_nmos(r, &cell, "gnd", |other| {
            format!("'{other}' is not gnd; the NMOS of a {stage} sit on the substrate, which is gnd, and their sources go there too")
        })?;
        MosSize::from(&pair)
    };

    // pmos and auxiliary pmos
    let well = if kind.split() { "nwa" } else { "out" };
    let mut sub = r.table("pmos")?;
    let pmos = if kind.split() {
        let size = parse_single(&mut sub, Polarity::P)?;
        let body = sub.net("body")?;
        if body != well {
            return Err(sub.err("body", format!("'{body}' is not nwa; mp1 sits in the n-well of its half, nwa, which its selectors hold")));
        }
        size
    } else {
        let pair = parse_pair(&mut sub, format!("{cell}_pmos"), Rail::Body)?;
        if pair.polarity != Polarity::P {
            return Err(sub.err("device", format!("{} is not a pmos device", pair.polarity.model())));
        }
        if pair.body != well {
            return Err(sub.err("body", format!("'{}' is not out; the pair of a {stage} sits in the n-well on out, with its sources", pair.body)));
        }
        MosSize::from(&pair)
    };
    sub.finish()?;

    let mut sub = r.table("aux")?;
    let aux = parse_single(&mut sub, Polarity::P)?;
    let body = sub.net("body")?;
    if body != well {
        let whose = if kind.split() { "its half, nwa for mpa1" } else { "the stage, on out" };
        return Err(sub.err("body", format!("'{body}' is not {well}; an auxiliary PMOS sits in the n-well of {whose}")));
    }
    sub.finish()?;

    // selectors of the split n-wells
    let selector = if kind.split() {
        let mut sub = r.table("selector")?;
        let well = sub.net("well")?;
        if well != "nwa" {
            return Err(sub.err("well", format!("'{well}' is not nwa; the selectors hold the n-well of half a, and half b mirrors them on nwb")));
        }
        let size = parse_selector(&mut sub, kind, ["a", "vha"], "nwa")?;
        sub.finish()?;
        Some(size)
    } else {
        None
    };

    // deep n-well and its selectors
    let deep_selector = if kind.deep() {
        let mut sub = r.table("dnwell")?;
        let ring = sub.net("ring")?;
        if ring != "dnw" {
            return Err(sub.err(
                "ring",
                format!("'{ring}' is not dnw; the ring of a {stage} sits on the common drain of its selector pair, which follows the higher of vla and vlb"),
            ));
        }
        parse_guard(&mut sub)?;
        let size = parse_selector(&mut sub, kind, ["vla", "vlb"], "dnw")?;
        sub.finish()?;
        Some(size)
    } else {
        None
    };

    let pump = parse_pump(r, &cell)?;
    let split = if kind.split() {
        let mut sub = r.table("split")?;
        if let Some(toml::Value::Integer(0)) = sub.table.get("units") {
            return Err(sub.err("units", "0 units; each split half needs at least one unit"));
        }
        let mut split = parse_mim(&mut sub, format!("{cell}_split"))?;
        sub.finish()?;
        split.bottom = ["inp".into(), "inn".into()];
        split.top = ["vhb".into(), "vha".into()];
        Some(split)
    } else {
        None
    };

    let spec = SplitStageSpec {
        cell,
        kind,
        nmos,
        pmos,
        aux,
        selector,
        deep_selector,
        pump,
        split,
    };
    spec.check_arrays().map_err(|(key, reason)| r.err(key, reason))?;
    spec.draw().map_err(|reason| r.err("pump", reason))?;
    Ok(spec)
}
