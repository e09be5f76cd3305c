//! SPICE subcircuits written from the same description as the layout.

use std::fmt::Write;

/// A kit device instance.
#[derive(Clone, Debug, PartialEq)]
pub enum Device {
    Mos {
        name: String,
        model: String,
        drain: String,
        gate: String,
        source: String,
        body: String,
        w_nm: i64,
        l_nm: i64,
        fingers: u32,
        /// Drain and source diffusion of the drawn fingers, written as ad, as, pd and ps.
        diffusion: Option<Diffusion>,
    },
    Mim {
        name: String,
        model: String,
        top: String,
        bottom: String,
        w_nm: i64,
        l_nm: i64,
    },
    /// An instance of one of the project's own subcircuits.
    Instance {
        name: String,
        cell: String,
        nets: Vec<String>,
    },
}

impl Device {
    /// The same device under a name with a prefix, for a parent that holds several copies.
    pub fn renamed(&self, prefix: &str) -> Device {
        let mut d = self.clone();
        match &mut d {
            Device::Mos { name, .. } | Device::Mim { name, .. } | Device::Instance { name, .. } => {
                *name = format!("{prefix}{name}")
            }
        }
        d
    }
}

/// Diffusion of a transistor's drain and source, summed over its fingers: areas in nm2 and
/// perimeters in nm.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct Diffusion {
    pub drain_area: i64,
    pub source_area: i64,
    pub drain_perimeter: i64,
    pub source_perimeter: i64,
}

/// Fill in the diffusion of every transistor from the drawn fingers whose gate, drain and source
/// are its nets.
pub fn attach_diffusion(devices: &mut [Device], arrays: &[&crate::prim::mos::MosArray]) {
    for d in devices.iter_mut() {
        if let Device::Mos { name, drain, gate, source, diffusion, .. } = d {
            let mut total = Diffusion::default();
            let mut found = 0;
            for finger in arrays.iter().flat_map(|a| a.finger_diffusion()) {
                let [(n0, a0, p0), (n1, a1, p1)] = &finger.sides;
                if finger.gate != *gate {
                    continue;
                }
                let ((da, dp), (sa, sp)) = if n0 == drain && n1 == source {
                    ((a0, p0), (a1, p1))
                } else if n1 == drain && n0 == source {
                    ((a1, p1), (a0, p0))
                } else {
                    continue;
                };
                total.drain_area += da;
                total.drain_perimeter += dp;
                total.source_area += sa;
                total.source_perimeter += sp;
                found += 1;
            }
            assert!(found > 0, "no drawn finger of {name}");
            *diffusion = Some(total);
        }
    }
}

/// An area in nm2 as um2, to the 1e-6 um2 of a 1 nm grid.
pub fn um2(v: i64) -> String {
    decimal(v, 6)
}

#[derive(Clone, Debug, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
}

/// Micrometres from nanometres, without trailing zeros.
pub fn um(nm: i64) -> String {
    decimal(nm, 3)
}

/// `v` over 10 to the `digits`, without trailing zeros.
fn decimal(v: i64, digits: u32) -> String {
    let unit = 10i64.pow(digits);
    let (whole, frac) = (v / unit, (v % unit).abs());
    if frac == 0 {
        format!("{whole}")
    } else {
        let s = format!("{frac:0width$}", width = digits as usize);
        format!("{whole}.{}", s.trim_end_matches('0'))
    }
}

impl Subckt {
    pub fn to_spice(&self) -> String {
        let mut out = String::new();
        writeln!(out, ".subckt {} {}", self.name, self.ports.join(" ")).unwrap();
        for d in &self.devices {
            match d {
                Device::Mos {
                    name,
                    model,
                    drain,
                    gate,
                    source,
                    body,
                    w_nm,
                    l_nm,
                    fingers,
                    diffusion,
                } => {
                    write!(
                        out,
                        "X{name} {drain} {gate} {source} {body} {model} W={} L={} nf={fingers}",
                        um(*w_nm),
                        um(*l_nm)
                    )
                    .unwrap();
                    if let Some(d) = diffusion {
                        write!(
                            out,
                            " ad={} as={} pd={} ps={}",
                            um2(d.drain_area),
                            um2(d.source_area),
                            um(d.drain_perimeter),
                            um(d.source_perimeter)
                        )
                        .unwrap();
                    }
                    out.push('\n');
                }
                Device::Mim {
                    name,
                    model,
                    top,
                    bottom,
                    w_nm,
                    l_nm,
                } => {
                    writeln!(
                        out,
                        "X{name} {top} {bottom} {model} W={} L={}",
                        um(*w_nm),
                        um(*l_nm)
                    )
                    .unwrap();
                }
                Device::Instance { name, cell, nets } => {
                    writeln!(out, "X{name} {} {cell}", nets.join(" ")).unwrap();
                }
            }
        }
        writeln!(out, ".ends {}", self.name).unwrap();
        out
    }
}

/// A netlist file: a header naming its generator and source, then the subcircuits,
/// the cell itself last, after the subcircuits that it instantiates.
pub fn file_text(source: &str, subckts: &[Subckt]) -> String {
    let mut out = String::new();
    writeln!(out, "* {}", subckts.last().map(|s| s.name.as_str()).unwrap_or("")).unwrap();
    writeln!(out, "* generated by hue-ladder build from {source}; do not edit").unwrap();
    for s in subckts {
        out.push('\n');
        out.push_str(&s.to_spice());
    }
    out
}
