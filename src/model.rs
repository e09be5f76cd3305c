use std::collections::BTreeMap;
use std::fmt;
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

pub fn error_pct(model: f64, simulated: f64) -> f64 {
    (model - simulated).abs() / simulated * 100.0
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
    pub vdn: f64,
    pub vdp: f64,
    pub vdcn: f64,
    pub iload: f64,
    pub period: f64,
    pub cp: f64,
}

pub const RUN_KEYS: [&str; 9] = ["kind", "stages", "vin", "vdn", "vdp", "vdcn", "iload", "period", "cp"];

#[derive(Clone, Debug, PartialEq)]
pub struct RunError {
    pub file: PathBuf,
    pub line: Option<usize>,
    /// Empty for a stray line.
    pub key: String,
    pub reason: String,
}

impl fmt::Display for RunError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}: ", self.file.display())?;
        if let Some(line) = self.line {
            write!(f, "line {line}: ")?;
        }
        if !self.key.is_empty() {
            write!(f, "key '{}': ", self.key)?;
        }
        write!(f, "{}", self.reason)
    }
}

impl std::error::Error for RunError {}

impl Run {
    pub fn model_v(&self) -> f64 {
        match self.kind {
            Ladder::Conventional => conventional_vdcn(self.stages, self.vin, self.vdn, self.vdp),
            Ladder::Split => split_vdcn(self.stages, self.vin, self.vdn, self.vdp),
        }
    }

    pub fn error_pct(&self) -> f64 {
        error_pct(self.model_v(), self.vdcn)
    }

    pub fn droop_v(&self) -> f64 {
        droop_per_stage(self.iload, self.period, self.cp)
    }

    /// The figures as `name = number` lines, in the order that the bench prints them.
    pub fn report(&self) -> String {
        // the error is rounded up to the printed step, so a printed figure never meets a limit
        // that the exact one misses
        let step = self.error_pct() * 1000.0;
        let error = if (step - step.round()).abs() < 1e-6 { step.round() } else { step.ceil() } / 1000.0;
        format!(
            "model_v = {:.4}\nvdcn_v = {:.4}\nerror_pct = {error:.3}\nvdn_mv = {:.2}\nvdp_mv = {:.2}\ndroop_mv = {:.2}\n",
            self.model_v(),
            self.vdcn,
            1000.0 * self.vdn,
            1000.0 * self.vdp,
            1000.0 * self.droop_v(),
        )
    }
}

/// Reads one run file, `key value` a line; the first fault stops it.
pub fn parse_run(file: &Path, text: &str) -> Result<Run, RunError> {
    let err = |line: Option<usize>, key: &str, reason: String| RunError {
        file: file.to_path_buf(),
        line,
        key: key.to_string(),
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
            return Err(err(Some(number), "", format!("stray line '{}', expected 'key value'", raw.trim())));
        };
        if !RUN_KEYS.contains(&key) {
            return Err(err(Some(number), key, format!("unknown key (expected {})", RUN_KEYS.join(", "))));
        }
        if let Some((first, _)) = values.insert(key, (number, value)) {
            return Err(err(Some(number), key, format!("repeated, first given on line {first}")));
        }
    }
    if let Some(key) = RUN_KEYS.iter().find(|k| !values.contains_key(*k)) {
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
    let magnitude = |key: &str| -> Result<f64, RunError> {
        let value = number(key)?;
        if value < 0.0 {
            let line = values[key].0;
            return Err(err(Some(line), key, format!("{value} is negative, expected the magnitude of the excursion")));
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

    Ok(Run {
        kind,
        stages: stages_value as u32,
        vin: number("vin")?,
        vdn: magnitude("vdn")?,
        vdp: magnitude("vdp")?,
        vdcn: positive("vdcn")?,
        iload: number("iload")?,
        period: positive("period")?,
        cp: positive("cp")?,
    })
}
