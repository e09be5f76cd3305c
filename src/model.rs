use std::collections::BTreeMap;
use std::fmt;
use std::ops::Range;
use std::path::{Path, PathBuf};

/// Source resistance of the reference's power convention.
pub const SOURCE_OHMS: f64 = 50.0;

// input power, A Design of Rectifier with High-Voltage Conversion Gain, section 2.1 (equation 1)

pub fn dbm_to_watts(dbm: f64) -> f64 {
    1e-3 * 10f64.powf(dbm / 10.0)
}

pub fn rms_volts(power_w: f64) -> f64 {
    (power_w * SOURCE_OHMS).sqrt()
}

pub fn peak_volts(power_w: f64) -> f64 {
    (2.0 * power_w * SOURCE_OHMS).sqrt()
}

pub fn peak_to_peak_volts(power_w: f64) -> f64 {
    2.0 * (2.0 * power_w * SOURCE_OHMS).sqrt()
}

// efficiency and gain, section 2.1 (equation 2 and Table 1)

pub fn pce(output_w: f64, input_w: f64) -> f64 {
    output_w / input_w
}

pub fn pce_pct(output_w: f64, input_w: f64) -> f64 {
    100.0 * pce(output_w, input_w)
}

/// Mean output over the drive amplitude per side.
pub fn vcr(vdcn: f64, vin: f64) -> f64 {
    vdcn / vin
}

// ladder output

/// Equation 7, A Design of Rectifier with High-Voltage Conversion Gain, section 2.3.
pub fn conventional_vdcn(stages: u32, vin: f64, vdn: f64, vdp: f64) -> f64 {
    f64::from(stages) * (2.0 * vin - (vdn + vdp))
}

/// Equation 12, A Design of Rectifier with High-Voltage Conversion Gain, section 2.4.
/// The last stage has no split storage, so it gives back one V_in.
pub fn split_vdcn(stages: u32, vin: f64, vdn: f64, vdp: f64) -> f64 {
    f64::from(stages) * (3.0 * vin - (vdn + vdp)) - vin
}

/// Droop of one pump capacitor while it transfers charge, I_L T / (2 C_p) per stage.
/// Equations 7 and 12 leave it out, so it is reported beside the model and never added to it.
pub fn droop_per_stage(load_a: f64, period_s: f64, pump_f: f64) -> f64 {
    load_a * period_s / (2.0 * pump_f)
}

/// Droop of the split halves of one split stage, I_L T / C_s, which equation 12 also leaves out.
pub fn split_droop_per_stage(load_a: f64, period_s: f64, split_f: f64) -> f64 {
    load_a * period_s / split_f
}

pub fn error_pct(model: f64, simulated: f64) -> f64 {
    (model - simulated).abs() / simulated * 100.0
}

// drops across the conducting switches

/// V_DN of one half: the lower rail less the pumped node, both at the first sample where the node is least.
/// The rail is read at that instant and never at its mean, because the rails of a split stage swing by about 2 V_in.
pub fn drop_below(node: &[f64], rail: &[f64]) -> f64 {
    assert_eq!(node.len(), rail.len(), "node and rail differ in length");
    let at = first_extreme(node, |value, best| value < best);
    rail[at] - node[at]
}

/// V_DP of one half: the pumped node less the upper rail, both at the first sample where the node is greatest.
pub fn drop_above(node: &[f64], rail: &[f64]) -> f64 {
    assert_eq!(node.len(), rail.len(), "node and rail differ in length");
    let at = first_extreme(node, |value, best| value > best);
    node[at] - rail[at]
}

fn first_extreme(values: &[f64], beats: impl Fn(f64, f64) -> bool) -> usize {
    assert!(!values.is_empty(), "no samples");
    let mut at = 0;
    for (index, &value) in values.iter().enumerate().skip(1) {
        if beats(value, values[at]) {
            at = index;
        }
    }
    at
}

/// Samples with from <= t <= to, for a time column that never decreases.
pub fn window(time: &[f64], from: f64, to: f64) -> Range<usize> {
    let start = time.partition_point(|&t| t < from);
    let end = time.partition_point(|&t| t <= to);
    start..end.max(start)
}

/// Mean drops over both halves of every stage.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Drops {
    pub vdn: f64,
    pub vdp: f64,
}

// run file of a model bench

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Ladder {
    /// equation 7
    Conventional,
    /// equation 12
    Split,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Run {
    pub kind: Ladder,
    pub stages: u32,
    pub vin: f64,
    pub vdcn: f64,
    pub iload: f64,
    pub period: f64,
    pub cp: f64,
    /// Given for a split ladder only.
    pub cs: Option<f64>,
    /// As written, relative to the folder of the run file unless absolute.
    pub waves: PathBuf,
    pub from: f64,
    pub to: f64,
}

pub const RUN_KEYS: [&str; 11] =
    ["kind", "stages", "vin", "vdcn", "iload", "period", "cp", "cs", "waves", "from", "to"];

/// What a fault is about.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Subject {
    /// A stray line or a row of the waves file.
    Line,
    Key(String),
    Column(String),
}

#[derive(Clone, Debug, PartialEq)]
pub struct RunError {
    pub file: PathBuf,
    pub line: Option<usize>,
    pub subject: Subject,
    pub reason: String,
}

impl fmt::Display for RunError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}: ", self.file.display())?;
        if let Some(line) = self.line {
            write!(f, "line {line}: ")?;
        }
        match &self.subject {
            Subject::Line => {}
            Subject::Key(key) => write!(f, "key '{key}': ")?,
            Subject::Column(column) => write!(f, "column '{column}': ")?,
        }
        write!(f, "{}", self.reason)
    }
}

impl std::error::Error for RunError {}

impl Run {
    pub fn waves_path(&self, run_file: &Path) -> PathBuf {
        if self.waves.is_absolute() {
            return self.waves.clone();
        }
        run_file.parent().unwrap_or(Path::new("")).join(&self.waves)
    }

    pub fn model_v(&self, drops: Drops) -> f64 {
        match self.kind {
            Ladder::Conventional => conventional_vdcn(self.stages, self.vin, drops.vdn, drops.vdp),
            Ladder::Split => split_vdcn(self.stages, self.vin, drops.vdn, drops.vdp),
        }
    }

    pub fn error_pct(&self, drops: Drops) -> f64 {
        error_pct(self.model_v(drops), self.vdcn)
    }

    pub fn droop_v(&self) -> f64 {
        droop_per_stage(self.iload, self.period, self.cp)
    }

    pub fn split_droop_v(&self) -> Option<f64> {
        self.cs.map(|cs| split_droop_per_stage(self.iload, self.period, cs))
    }

    /// Reads V_DN and V_DP from the waveforms inside the window.
    pub fn drops(&self, waves: &Waves) -> Result<Drops, RunError> {
        let err = |line: Option<usize>, subject: Subject, reason: String| RunError {
            file: waves.file.clone(),
            line,
            subject,
            reason,
        };
        let time = waves.time();

        // window
        let (Some(&first), Some(&last)) = (time.first(), time.last()) else {
            return Err(err(None, Subject::Column("time".into()), "no samples below the header".into()));
        };
        if self.from < first {
            return Err(err(
                None,
                Subject::Column("time".into()),
                format!("the window starts at {:e} s (key 'from'), before the first sample at {first:e} s", self.from),
            ));
        }
        if self.to > last {
            return Err(err(
                None,
                Subject::Column("time".into()),
                format!("the window ends at {:e} s (key 'to'), after the last sample at {last:e} s", self.to),
            ));
        }
        let inside = window(time, self.from, self.to);
        if inside.len() < 2 {
            return Err(err(
                None,
                Subject::Column("time".into()),
                format!(
                    "{} samples lie from {:e} to {:e} s (keys 'from' and 'to'), at least 2 are needed",
                    inside.len(),
                    self.from,
                    self.to
                ),
            ));
        }

        // both halves of every stage
        let mut vdn = 0.0;
        let mut vdp = 0.0;
        for stage in 1..=self.stages {
            for half in ['a', 'b'] {
                let column = |role: &str| -> Result<&[f64], RunError> {
                    let name = format!("{role}_{stage}{half}");
                    match waves.column(&name) {
                        Some(values) => Ok(&values[inside.clone()]),
                        None => Err(err(Some(1), Subject::Column(name), "missing from the header".into())),
                    }
                };
                let node = column("node")?;
                vdn += drop_below(node, column("low")?);
                vdp += drop_above(node, column("high")?);
            }
        }
        let halves = 2.0 * f64::from(self.stages);
        Ok(Drops { vdn: vdn / halves, vdp: vdp / halves })
    }

    /// The figures as `name = number` lines, in the order that the bench prints them.
    pub fn report(&self, drops: Drops) -> String {
        // the error is rounded up to the printed step, so a printed figure never meets a limit
        // that the exact one misses
        let step = self.error_pct(drops) * 1000.0;
        let error = if (step - step.round()).abs() < 1e-6 { step.round() } else { step.ceil() } / 1000.0;
        let mut text = format!(
            "model_v = {:.4}\nvdcn_v = {:.4}\nerror_pct = {error:.3}\nvdn_mv = {:.2}\nvdp_mv = {:.2}\ndroop_mv = {:.2}\n",
            self.model_v(drops),
            self.vdcn,
            1000.0 * drops.vdn,
            1000.0 * drops.vdp,
            1000.0 * self.droop_v(),
        );
        if let Some(split) = self.split_droop_v() {
            text.push_str(&format!("split_droop_mv = {:.2}\n", 1000.0 * split));
        }
        text
    }
}

/// Reads one run file, `key value` a line; the first fault stops it.
pub fn parse_run(file: &Path, text: &str) -> Result<Run, RunError> {
    let err = |line: Option<usize>, key: &str, reason: String| RunError {
        file: file.to_path_buf(),
        line,
        subject: Subject::Key(key.to_string()),
        reason,
    };

    if text.trim().is_empty() {
        return Err(err(None, "(file)", "empty, no key is given".into()));
    }

    // split into keys
    let mut values: BTreeMap<&str, (usize, &str)> = BTreeMap::new();
    for (index, raw) in text.lines().enumerate() {
        let number = index + 1;
        let words: Vec<&str> = raw.split_whitespace().collect();
        let [key, value] = words[..] else {
            return Err(RunError {
                file: file.to_path_buf(),
                line: Some(number),
                subject: Subject::Line,
                reason: format!("stray line '{}', expected 'key value'", raw.trim()),
            });
        };
        if !RUN_KEYS.contains(&key) {
            let hint = if key == "vdn" || key == "vdp" { ", the drops are read from the waves file" } else { "" };
            return Err(err(Some(number), key, format!("unknown key{hint} (expected {})", RUN_KEYS.join(", "))));
        }
        if let Some((first, _)) = values.insert(key, (number, value)) {
            return Err(err(Some(number), key, format!("repeated, first given on line {first}")));
        }
    }
    if let Some(key) = RUN_KEYS.iter().find(|k| **k != "cs" && !values.contains_key(*k)) {
        return Err(err(None, key, "missing".into()));
    }

    // values
    let number = |key: &str| -> Result<f64, RunError> {
        let (line, text) = values[key];
        let value: f64 = text.parse().map_err(|_| err(Some(line), key, format!("'{text}' is not a number")))?;
        if !value.is_finite() {
            return Err(err(Some(line), key, format!("'{text}' is not finite")));
        }
        Ok(value)
    };
    let positive = |key: &str| -> Result<f64, RunError> {
        let value = number(key)?;
        if value <= 0.0 {
            let line = values[key].0;
            return Err(err(Some(line), key, format!("{value} is not above zero")));
        }
        Ok(value)
    };

    let (kind_line, kind_text) = values["kind"];
    let kind = match kind_text {
        "conv" => Ladder::Conventional,
        "split" => Ladder::Split,
        other => return Err(err(Some(kind_line), "kind", format!("'{other}' is neither conv nor split"))),
    };
    let stages_value = number("stages")?;
    if stages_value < 1.0 || stages_value.fract() != 0.0 || stages_value > f64::from(u32::MAX) {
        let (line, text) = values["stages"];
        return Err(err(Some(line), "stages", format!("'{text}' is not a whole number of at least 1")));
    }
    let cs = match (kind, values.get("cs")) {
        (Ladder::Split, Some(_)) => Some(positive("cs")?),
        (Ladder::Split, None) => {
            return Err(err(None, "cs", "missing, a split ladder needs the capacitance of its split halves".into()))
        }
        (Ladder::Conventional, Some(&(line, _))) => {
            return Err(err(Some(line), "cs", "given for a conv ladder, which has no split halves".into()))
        }
        (Ladder::Conventional, None) => None,
    };

    // measurement window
    let from = number("from")?;
    if from < 0.0 {
        return Err(err(Some(values["from"].0), "from", format!("{from} is negative")));
    }
    let to = number("to")?;
    if to <= from {
        return Err(err(Some(values["to"].0), "to", format!("{to} is not after from ({from})")));
    }

    Ok(Run {
        kind,
        stages: stages_value as u32,
        vin: number("vin")?,
        vdcn: positive("vdcn")?,
        iload: number("iload")?,
        period: positive("period")?,
        cp: positive("cp")?,
        cs,
        waves: PathBuf::from(values["waves"].1),
        from,
        to,
    })
}

// waveform file of a model bench

/// The table that ngspice `wrdata` writes with `wr_singlescale` and `wr_vecnames`, one column a vector.
#[derive(Clone, Debug, PartialEq)]
pub struct Waves {
    pub file: PathBuf,
    /// `time` first.
    pub names: Vec<String>,
    pub columns: Vec<Vec<f64>>,
}

impl Waves {
    pub fn time(&self) -> &[f64] {
        &self.columns[0]
    }

    pub fn column(&self, name: &str) -> Option<&[f64]> {
        let position = self.names.iter().position(|n| n == name)?;
        Some(&self.columns[position])
    }
}

/// Reads one waveform file; the first fault stops it.
pub fn read_waves(file: &Path, text: &str) -> Result<Waves, RunError> {
    let err = |line: Option<usize>, subject: Subject, reason: String| RunError {
        file: file.to_path_buf(),
        line,
        subject,
        reason,
    };
    let time = || Subject::Column("time".into());

    // header
    let mut lines = text.lines();
    let Some(first_line) = lines.next() else {
        return Err(err(None, time(), "empty, no header of column names".into()));
    };
    let names: Vec<&str> = first_line.split_whitespace().collect();
    match names.first() {
        Some(&"time") => {}
        Some(other) => {
            return Err(err(
                Some(1),
                time(),
                format!("header missing, the first line starts with '{other}' and not with the column name time"),
            ))
        }
        None => return Err(err(Some(1), time(), "header missing, the first line is blank".into())),
    }
    let mut seen: BTreeMap<&str, usize> = BTreeMap::new();
    for (position, name) in names.iter().enumerate() {
        if let Some(first) = seen.insert(name, position + 1) {
            return Err(err(
                Some(1),
                Subject::Column(name.to_string()),
                format!("repeated in the header, as field {first} and {}", position + 1),
            ));
        }
    }

    // rows
    let mut columns: Vec<Vec<f64>> = vec![Vec::new(); names.len()];
    for (index, raw) in lines.enumerate() {
        let number = index + 2;
        let fields: Vec<&str> = raw.split_whitespace().collect();
        if fields.len() != names.len() {
            return Err(err(
                Some(number),
                Subject::Line,
                format!("{} fields, expected {} as in the header", fields.len(), names.len()),
            ));
        }
        for (position, field) in fields.iter().enumerate() {
            let column = || Subject::Column(names[position].to_string());
            let value: f64 =
                field.parse().map_err(|_| err(Some(number), column(), format!("'{field}' is not a number")))?;
            if !value.is_finite() {
                return Err(err(Some(number), column(), format!("'{field}' is not finite")));
            }
            columns[position].push(value);
        }
        if let [.., before, now] = columns[0][..] {
            if now < before {
                return Err(err(Some(number), time(), format!("goes back from {before:e} to {now:e} s")));
            }
        }
    }

    Ok(Waves { file: file.to_path_buf(), names: names.iter().map(|n| n.to_string()).collect(), columns })
}
