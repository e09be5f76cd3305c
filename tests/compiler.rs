use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use hue_ladder::design::{self, Design};
use hue_ladder::tech::{Layer, GRID};
use hue_ladder::write;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn load(rel: &str) -> Design {
    let path = root().join(rel);
    let text = fs::read_to_string(&path).unwrap();
    design::parse(Path::new(rel), &text).unwrap()
}

fn all_designs() -> Vec<String> {
    let mut v: Vec<String> = fs::read_dir(root().join("designs"))
        .unwrap()
        .map(|e| format!("designs/{}", e.unwrap().file_name().to_string_lossy()))
        .filter(|n| n.ends_with(".toml"))
        .collect();
    v.sort();
    v
}

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("hue-ladder-test-{}-{name}", std::process::id()));
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).unwrap();
    dir
}

fn files_under(dir: &Path) -> Vec<(PathBuf, Vec<u8>)> {
    let mut out = Vec::new();
    if let Ok(entries) = fs::read_dir(dir) {
        for e in entries {
            let p = e.unwrap().path();
            if p.is_dir() {
                out.extend(files_under(&p));
            } else {
                let bytes = fs::read(&p).unwrap();
                out.push((p, bytes));
            }
        }
    }
    out.sort();
    out
}

#[test]
fn every_coordinate_is_on_the_grid() {
    for rel in all_designs() {
        let cell = load(&rel).layout();
        assert!(!cell.shapes.is_empty(), "{rel}: no shapes");
        for s in &cell.shapes {
            assert!(s.rect.on_grid(), "{rel}: {:?} {:?} is off the {GRID} nm grid", s.layer, s.rect);
            assert!(s.rect.width() > 0 && s.rect.height() > 0, "{rel}: empty {:?}", s);
        }
        for p in &cell.ports {
            assert!(p.rect.on_grid(), "{rel}: port {} off grid", p.name);
        }
    }
}

#[test]
fn off_grid_rectangle_is_caught() {
    let r = hue_ladder::geom::Rect::new(0, 0, 1002, 500);
    assert!(!r.on_grid());
    assert!(hue_ladder::geom::Rect::new(-5, 0, 1005, 500).on_grid());
}

#[test]
fn netlists_match_the_hand_written_ones() {
    for cell in ["nmos_pair", "stage_switches"] {
        let made = load(&format!("designs/{cell}.toml")).netlist().to_spice();
        let expected: String = fs::read_to_string(root().join(format!("tests/cases/{cell}_expected.spice")))
            .unwrap()
            .lines()
            .filter(|l| !l.starts_with('*'))
            .map(|l| format!("{l}\n"))
            .collect();
        assert_eq!(made, expected, "{cell}");
    }
}

#[test]
fn every_port_is_on_metal_in_the_top_cell() {
    for (rel, ports) in [
        ("designs/nmos_pair.toml", vec!["a", "b", "vl"]),
        ("designs/pmos_pair.toml", vec!["a", "b", "vh"]),
        ("designs/pump_pair.toml", vec!["inp", "inn", "a", "b"]),
        ("designs/stage_switches.toml", vec!["a", "b", "vl", "vh"]),
        ("designs/pmos_pair_well.toml", vec!["a", "b", "vh", "vw"]),
        ("designs/nmos_pair_body.toml", vec!["a", "b", "vl", "vb"]),
        ("designs/reservoir_test.toml", vec!["out", "gnd"]),
        ("designs/split_stage_first.toml", vec!["inp", "inn", "vha", "vhb", "gnd"]),
        ("designs/split_stage_upper.toml", vec!["inp", "inn", "vla", "vlb", "vha", "vhb", "gnd"]),
        ("designs/plain_stage_last.toml", vec!["inp", "inn", "vla", "vlb", "out", "gnd"]),
    ] {
        let d = load(rel);
        let cell = d.layout();
        assert_eq!(d.netlist().ports, ports, "{rel}");
        let mut labels: Vec<&str> = cell.ports.iter().map(|p| p.name.as_str()).collect();
        labels.sort();
        let mut want = ports.clone();
        want.sort();
        assert_eq!(labels, want, "{rel}: one label a port, and no other");
        for name in ports {
            let port = cell.ports.iter().find(|p| p.name == name).unwrap_or_else(|| panic!("{rel}: no port {name}"));
            let covered = cell.on_layer(port.layer).any(|r| {
                r.x0 <= port.rect.x0 && r.y0 <= port.rect.y0 && r.x1 >= port.rect.x1 && r.y1 >= port.rect.y1
            });
            assert!(covered, "{rel}: port {name} is not on its metal");
        }
    }
}

#[test]
fn gds_round_trip_keeps_every_shape() {
    let dir = scratch("gds");
    for rel in all_designs() {
        let cell = load(&rel).layout();
        let path = dir.join(format!("{}.gds", cell.name));
        fs::write(&path, write::gds_bytes(&cell).unwrap()).unwrap();
        let back = write::read_cell(&path).unwrap();
        assert_eq!(back.name, cell.name);
        let mut a = cell.shapes.clone();
        let mut b = back.shapes.clone();
        a.sort_by_key(|s| (s.layer, s.rect));
        b.sort_by_key(|s| (s.layer, s.rect));
        assert_eq!(a, b, "{rel}: shapes differ after the round trip");
        let mut pa: Vec<_> = cell.ports.iter().map(|p| (p.name.clone(), p.layer, p.rect)).collect();
        let mut pb: Vec<_> = back.ports.iter().map(|p| (p.name.clone(), p.layer, p.rect)).collect();
        pa.sort();
        pb.sort();
        assert_eq!(pa, pb, "{rel}: ports differ after the round trip");
    }
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn damaged_gds_is_refused() {
    let dir = scratch("damaged");
    let cell = load("designs/nmos_pair.toml").layout();
    let mut bytes = write::gds_bytes(&cell).unwrap();
    bytes.truncate(bytes.len() / 2);
    let path = dir.join("cut.gds");
    fs::write(&path, bytes).unwrap();
    assert!(write::read_cell(&path).is_err());
    assert!(write::read_cell(&dir.join("missing.gds")).is_err());
    fs::remove_dir_all(dir).unwrap();
}

fn run_build(designs: &[&str], out: &Path) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_hue-ladder"))
        .current_dir(root())
        .arg("build")
        .args(designs)
        .arg("--out")
        .arg(out)
        .output()
        .unwrap();
    (output.status.success(), String::from_utf8_lossy(&output.stderr).into_owned())
}

#[test]
fn bad_descriptions_stop_with_file_key_and_reason() {
    let cases = [
        ("tests/cases/bad/missing_key.toml", "finger_w_um", "missing"),
        ("tests/cases/bad/narrow_finger.toml", "finger_w_um", "under the 0.42 um"),
        ("tests/cases/bad/short_channel.toml", "l_um", "under the 0.35 um"),
        ("tests/cases/bad/off_grid.toml", "l_um", "off the 5 nm manufacturing grid"),
        ("tests/cases/bad/unknown_device.toml", "device", "unknown device"),
        ("tests/cases/bad/large_mim_unit.toml", "unit_w_um", "over the 30 um"),
        ("tests/cases/bad/odd_mim_columns.toml", "columns", "split unevenly"),
        ("tests/cases/bad/short_body_column.toml", "body", "too short for a body track"),
        ("tests/cases/bad/body_on_drain.toml", "body", "drain net"),
        ("tests/cases/bad/body_on_other_rail.toml", "nmos.body", "net of the other pair"),
        ("tests/cases/bad/swapped_pairs.toml", "nmos.device", "not an nmos device"),
        ("tests/cases/bad/stage_ring_on_vl.toml", "dnwell.ring", "'vl' is not vh"),
        ("tests/cases/bad/stage_guard_on_vh.toml", "dnwell.guard", "'vh' is not gnd"),
        ("tests/cases/bad/stage_body_without_well.toml", "nmos.body", "sits on the substrate"),
        ("tests/cases/bad/stage_body_gnd_in_well.toml", "nmos.body", "'gnd' is not vl"),
        ("tests/cases/bad/stage_pmos_well.toml", "pmos.body", "'vw' is not vh"),
        ("tests/cases/bad/stage_small_pump.toml", "pump.unit_w_um", "do not fit under the lower row"),
        ("tests/cases/bad/stage_ring_spare_key.toml", "dnwell.width_um", "unknown key"),
        ("tests/cases/bad/ladder_one_stage.toml", "stages", "out of range (2 to"),
        ("tests/cases/bad/ladder_eleven_stages.toml", "stages", "over the 10 stages"),
        ("tests/cases/bad/ladder_body_gnd.toml", "nmos.body", "'gnd' is not vl"),
        ("tests/cases/bad/ladder_no_reservoir.toml", "reservoir", "missing"),
        ("tests/cases/bad/aux_split_common_centroid.toml", "upper.split.placement", "not rows"),
        ("tests/cases/bad/ladder_storage_net.toml", "storage.net", "unknown key"),
        ("tests/cases/bad/stack_large_unit.toml", "unit_l_um", "over the 30 um"),
        ("tests/cases/bad/stack_narrow_unit.toml", "unit_w_um", "port band"),
        ("tests/cases/bad/stack_short_unit.toml", "unit_l_um", "two via3 rows"),
        ("tests/cases/bad/stack_net_gnd.toml", "net", "'GND' is ground"),
        ("tests/cases/bad/stack_net_name.toml", "net", "not a net name"),
        ("tests/cases/bad/stack_upper_device.toml", "device_upper", "is not sky130_fd_pr__cap_mim_m3_2"),
        ("tests/cases/bad/stack_zero_rows.toml", "rows", "0 is out of range"),
        ("tests/cases/bad/split_zero_units.toml", "split.units", "at least one unit"),
        ("tests/cases/bad/split_selector_foreign_net.toml", "selector.sources", "'vhc' is not a net of a split_stage_upper"),
        ("tests/cases/bad/split_selector_wrong_pair.toml", "selector.sources", "[a, b] is not [a, vha]"),
        ("tests/cases/bad/split_selector_sources_text.toml", "selector.sources", "expected a list of two nets"),
        ("tests/cases/bad/split_upper_no_dnwell.toml", "dnwell", "missing; a split_stage_upper has its NMOS in isolated p-wells"),
        ("tests/cases/bad/split_first_with_dnwell.toml", "dnwell", "on the substrate and no deep n-well"),
        ("tests/cases/bad/plain_with_split.toml", "split", "has no split capacitor"),
        ("tests/cases/bad/plain_with_selector.toml", "selector", "no split n-wells to select"),
        ("tests/cases/bad/split_aux_body.toml", "aux.body", "'vha' is not nwa"),
        ("tests/cases/bad/split_mp_body_vha.toml", "pmos.body", "'vha' is not nwa"),
        ("tests/cases/bad/split_nmos_body_vlb.toml", "nmos.body", "'vlb' is not vla"),
        ("tests/cases/bad/split_ring_on_vha.toml", "dnwell.ring", "'vha' is not dnw"),
        ("tests/cases/bad/split_odd_interleaved.toml", "split.columns", "split unevenly"),
        ("tests/cases/bad/plain_pmos_body.toml", "pmos.body", "'vla' is not out"),
        ("tests/cases/bad/aux_one_stage.toml", "stages", "1 stages; an auxiliary-path ladder has at least 2"),
        ("tests/cases/bad/aux_split_last.toml", "last.kind", "'split_stage_upper' cannot stand in the last place"),
        ("tests/cases/bad/aux_zero_split_units.toml", "first.split.units", "at least one unit"),
        ("tests/cases/bad/aux_upper_zero_split_units.toml", "upper.split.units", "at least one unit"),
        ("tests/cases/bad/aux_two_with_upper.toml", "upper", "a ladder of 2 stages has no split upper stage"),
        ("tests/cases/bad/aux_three_without_upper.toml", "upper", "missing"),
    ];
    for (file, key, reason) in cases {
        let out = scratch("bad");
        let (ok, err) = run_build(&[file], &out);
        assert!(!ok, "{file}: build passed");
        assert!(err.contains(file), "{file}: message does not name the file: {err}");
        assert!(err.contains(&format!("'{key}'")), "{file}: message does not name {key}: {err}");
        assert!(err.contains(reason), "{file}: message does not give the reason '{reason}': {err}");
        assert!(files_under(&out).is_empty(), "{file}: something was written");
        fs::remove_dir_all(out).unwrap();
    }
}

#[test]
fn limits_just_inside_are_accepted() {
    // 0.35 um L and a 1 um finger, the least that the generator draws
    let d = load("designs/nmos_pair_short.toml");
    let Design::Pair(p) = d else { panic!("not a pair") };
    assert_eq!((p.l, p.finger_w), (350, 1000));
    assert_eq!(p.dummies, 2);
    let Design::Mim(m) = load("designs/pump_pair_small.toml") else { panic!("not a mim pair") };
    assert_eq!(m.unit_w, 30_000);
}

#[test]
fn narrow_finger_for_the_contacts_is_refused() {
    let text = fs::read_to_string(root().join("designs/nmos_pair_short.toml"))
        .unwrap()
        .replace("finger_w_um = 1.0", "finger_w_um = 0.995");
    let err = design::parse(Path::new("x.toml"), &text).unwrap_err();
    assert_eq!(err.key, "finger_w_um");
    assert!(err.reason.contains("1 um least"), "{}", err.reason);
}

#[test]
fn garbled_and_unknown_keys_are_refused() {
    let good = fs::read_to_string(root().join("designs/nmos_pair.toml")).unwrap();
    let err = design::parse(Path::new("g.toml"), "cell = \"x\"\nkind = [").unwrap_err();
    assert_eq!(err.key, "(file)");
    let err = design::parse(Path::new("g.toml"), &format!("{good}\nspare = 1\n")).unwrap_err();
    assert_eq!((err.key.as_str(), err.reason.as_str()), ("spare", "unknown key"));
    let err = design::parse(Path::new("g.toml"), &good.replace("fingers = 8", "fingers = 6")).unwrap_err();
    assert_eq!(err.key, "placement");
    let err = design::parse(Path::new("g.toml"), &good.replace("fingers = 8", "fingers = \"8\"")).unwrap_err();
    assert_eq!(err.key, "fingers");

    // keys inside a table are named with their table
    let switches = fs::read_to_string(root().join("designs/stage_switches.toml")).unwrap();
    let cut = &switches[..switches.find("[pmos]").unwrap()];
    let err = design::parse(Path::new("g.toml"), cut).unwrap_err();
    assert_eq!((err.key.as_str(), err.reason.as_str()), ("pmos", "missing"));
    let err = design::parse(Path::new("g.toml"), &switches.replacen("dummies = 1", "dummies = 1\nspare = 1", 1)).unwrap_err();
    assert_eq!((err.key.as_str(), err.reason.as_str()), ("nmos.spare", "unknown key"));
    let err = design::parse(Path::new("g.toml"), &switches.replace("[nmos]", "nmos = 3\n[spare]")).unwrap_err();
    assert_eq!(err.key, "nmos");
}

#[test]
fn a_bad_description_leaves_earlier_output_untouched() {
    let out = scratch("keep");
    let (ok, err) = run_build(&["designs/nmos_pair.toml"], &out);
    assert!(ok, "{err}");
    let before = files_under(&out);
    assert_eq!(before.len(), 2);
    let (ok, _) = run_build(&["designs/pmos_pair.toml", "tests/cases/bad/off_grid.toml"], &out);
    assert!(!ok);
    assert_eq!(files_under(&out), before);
    fs::remove_dir_all(out).unwrap();
}

#[test]
fn pair_units_are_common_centroid() {
    let Design::Pair(p) = load("designs/pmos_pair.toml") else { panic!() };
    let units = p.units();
    let centre = |want: bool| {
        let idx: Vec<f64> = units.iter().enumerate().filter(|(_, &a)| a == want).map(|(i, _)| i as f64).collect();
        (idx.len(), idx.iter().sum::<f64>() / idx.len() as f64)
    };
    let (na, ca) = centre(true);
    let (nb, cb) = centre(false);
    assert_eq!((na, nb), (8, 8));
    assert_eq!(ca, cb);
}

#[test]
fn merged_pairs_keep_only_the_parent_labels() {
    let pair = load("designs/pmos_pair.toml").layout();
    let width = pair.bbox().unwrap().width();
    let mut parent = hue_ladder::geom::Cell::new("two_pairs");
    parent.merge(&pair, 0, 0);
    parent.merge(&pair, width + 2_000, 0);
    let rail = pair.ports.iter().find(|p| p.name == "vh").unwrap();
    parent.add_port("vdd", rail.layer, rail.rect);

    let dir = scratch("merge");
    let path = dir.join("two_pairs.gds");
    fs::write(&path, write::gds_bytes(&parent).unwrap()).unwrap();
    let back = write::read_cell(&path).unwrap();
    let labels: Vec<&str> = back.ports.iter().map(|p| p.name.as_str()).collect();
    assert_eq!(labels, ["vdd"], "labels of the sub-cells leaked into the parent");
    assert_eq!(back.shapes.len(), 2 * pair.shapes.len());
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn body_net_comes_from_the_description() {
    let text = fs::read_to_string(root().join("designs/pmos_pair_well.toml")).unwrap();
    let d = design::parse(Path::new("designs/pmos_pair_well.toml"), &text).unwrap();
    let subckt = d.netlist();
    assert_eq!(subckt.ports, ["a", "b", "vh", "vw"]);
    for device in &subckt.devices {
        let hue_ladder::netlist::Device::Mos { source, body, .. } = device else { panic!("not a MOS") };
        assert_eq!((source.as_str(), body.as_str()), ("vh", "vw"));
    }

    // the taps sit on their own track, and the rail track stays on the diffusion
    let cell = d.layout();
    let port = |name: &str| cell.ports.iter().find(|p| p.name == name).unwrap_or_else(|| panic!("no port {name}"));
    let (rail, well) = (port("vh").rect, port("vw").rect);
    assert_ne!(rail.y0, well.y0);
    let inside = |outer: &hue_ladder::geom::Rect, r: &hue_ladder::geom::Rect| {
        outer.x0 <= r.x0 && outer.y0 <= r.y0 && outer.x1 >= r.x1 && outer.y1 >= r.y1
    };
    let taps: Vec<_> = cell.on_layer(hue_ladder::tech::Layer::Tap).collect();
    let vias: Vec<_> = cell.on_layer(hue_ladder::tech::Layer::Via1).collect();
    for via in &vias {
        let over_tap = taps.iter().any(|t| inside(t, via));
        assert!(!(over_tap && inside(&rail, via)), "the rail track reaches a body tap");
    }
    let columns: Vec<_> = taps.iter().filter(|t| t.height() > t.width()).collect();
    assert_eq!(columns.len(), 2);
    for tap in columns {
        assert!(vias.iter().any(|v| inside(tap, v) && inside(&well, v)), "the body track misses a tap");
    }
}

#[test]
fn switches_fit_under_the_pump_row_just_inside() {
    // the switches' height, read from a refusal, then the unit length on either side of it
    let text = fs::read_to_string(root().join("designs/conv_stage_upper.toml")).unwrap();
    let with_l = |um: &str| text.replace("unit_l_um = 30", &format!("unit_l_um = {um}"));
    let err = design::parse(Path::new("u.toml"), &with_l("8")).unwrap_err();
    assert_eq!(err.key, "pump.unit_l_um", "{}", err.reason);
    let height: f64 = err.reason.split(" x ").nth(1).unwrap().split(' ').next().unwrap().parse().unwrap();
    let least = ((height + 1.0) * 1000.0).round() as i64;
    let um = |nm: i64| format!("{}.{:03}", nm / 1000, nm % 1000);
    assert!(design::parse(Path::new("u.toml"), &with_l(&um(least))).is_ok());
    let err = design::parse(Path::new("u.toml"), &with_l(&um(least - 5))).unwrap_err();
    assert_eq!(err.key, "pump.unit_l_um");
}

#[test]
fn stage_netlists_take_every_well_from_the_description() {
    let mos = |d: &Design| -> Vec<(String, String, String)> {
        d.netlist()
            .devices
            .iter()
            .filter_map(|dev| match dev {
                hue_ladder::netlist::Device::Mos { name, source, body, .. } => Some((name.clone(), source.clone(), body.clone())),
                _ => None,
            })
            .collect()
    };
    let upper = load("designs/conv_stage_upper.toml");
    assert_eq!(upper.netlist().ports, ["inp", "inn", "vl", "vh", "gnd"]);
    let first = load("designs/conv_stage_first.toml");
    assert_eq!(first.netlist().ports, ["inp", "inn", "vh", "gnd"]);
    for (d, lower) in [(&upper, "vl"), (&first, "gnd")] {
        for (name, source, body) in mos(d) {
            let rail = if name.starts_with("mn") { lower } else { "vh" };
            assert_eq!((source.as_str(), body.as_str()), (rail, rail), "{name}");
        }
    }

    // one deep n-well in the upper stage and none in the first
    use hue_ladder::tech::Layer;
    assert_eq!(upper.layout().on_layer(Layer::Dnwell).count(), 1);
    assert_eq!(first.layout().on_layer(Layer::Dnwell).count(), 0);
}

#[test]
fn every_stacked_unit_is_two_capacitors_on_opposite_plates() {
    use hue_ladder::netlist::Device;
    let Design::Stack(spec) = load("designs/reservoir_test.toml") else { panic!("not a stack") };
    let subckt = spec.netlist();
    assert_eq!(subckt.ports, ["out", "gnd"]);
    let units = (spec.columns * spec.rows) as usize;
    let mut names = std::collections::BTreeSet::new();
    let mut lower = 0;
    let mut upper = 0;
    for device in &subckt.devices {
        let Device::Mim { name, model, top, bottom, w_nm, l_nm } = device else { panic!("not a MIM") };
        assert!(names.insert(name.clone()), "{name} twice");
        assert_eq!((*w_nm, *l_nm), (30_000, 30_000), "{name}");
        // top plate first
        let plates = match model.as_str() {
            "sky130_fd_pr__cap_mim_m3_1" => {
                lower += 1;
                ("out", "gnd")
            }
            "sky130_fd_pr__cap_mim_m3_2" => {
                upper += 1;
                ("gnd", "out")
            }
            other => panic!("{name}: {other}"),
        };
        assert_eq!((top.as_str(), bottom.as_str()), plates, "{name}");
    }
    assert_eq!((lower, upper), (units, units));
    let spice = subckt.to_spice();
    assert!(spice.contains("\nXc1_1 out gnd sky130_fd_pr__cap_mim_m3_1 W=30 L=30\n"), "{spice}");
    assert!(spice.contains("\nXc2_1 gnd out sky130_fd_pr__cap_mim_m3_2 W=30 L=30\n"), "{spice}");
    assert!(!spice.to_lowercase().contains(" m="), "{spice}");
}

#[test]
fn stack_pads_are_met2_on_the_top_edge() {
    use hue_ladder::tech::Layer;
    let cell = load("designs/reservoir_test.toml").layout();
    let bbox = cell.bbox().unwrap();
    for name in ["out", "gnd"] {
        let port = cell.port(name).unwrap_or_else(|| panic!("no port {name}"));
        assert_eq!(port.layer, Layer::Met2, "{name}");
        assert_eq!(port.rect.y1, bbox.y1, "{name} is not on the top edge");
    }
    assert!(cell.on_layer(Layer::Met2).all(|r| cell.ports.iter().any(|p| p.rect == *r)), "met2 other than the pads");
}

#[test]
fn stack_unit_limits_just_inside_are_accepted() {
    let text = fs::read_to_string(root().join("designs/reservoir_test.toml")).unwrap();
    let sized = |w: &str, l: &str| {
        text.replace("unit_w_um = 30", &format!("unit_w_um = {w}"))
            .replace("unit_l_um = 30", &format!("unit_l_um = {l}"))
    };
    let Design::Stack(spec) = design::parse(Path::new("s.toml"), &sized("6.5", "2.48")).unwrap() else { panic!() };
    assert_eq!((spec.unit_w, spec.unit_l), (6_500, 2_480));
    let err = design::parse(Path::new("s.toml"), &sized("6.495", "2.48")).unwrap_err();
    assert_eq!(err.key, "unit_w_um");
    let err = design::parse(Path::new("s.toml"), &sized("6.5", "2.475")).unwrap_err();
    assert_eq!(err.key, "unit_l_um");
    assert!(design::parse(Path::new("s.toml"), &sized("30", "30")).is_ok());
    let err = design::parse(Path::new("s.toml"), &text.replace("net = \"out\"", "net = \"0\"")).unwrap_err();
    assert_eq!(err.key, "net");
}

#[test]
fn ladder_chains_its_stages_and_draws_every_capacitor() {
    use hue_ladder::netlist::Device;
    for n in [2usize, 3, 4] {
        let d = load(&format!("designs/ccdd_conv{n}.toml"));
        let subckts = d.subckts();
        let names: Vec<&str> = subckts.iter().map(|s| s.name.as_str()).collect();
        let cell = format!("ccdd_conv{n}");
        assert_eq!(names, [format!("{cell}_first"), format!("{cell}_upper"), cell.clone()]);
        let top = subckts.last().unwrap();
        assert_eq!(top.ports, ["inp", "inn", "out", "gnd"]);

        // stage k runs from node k-1 to node k, the first from gnd
        let node = |k: usize| match k {
            0 => "gnd".to_string(),
            k if k == n => "out".to_string(),
            k => format!("n{k}"),
        };
        let stages: Vec<&Device> = top.devices.iter().filter(|d| matches!(d, Device::Instance { .. })).collect();
        assert_eq!(stages.len(), n);
        for (i, stage) in stages.iter().enumerate() {
            let Device::Instance { cell: sub, nets, .. } = stage else { unreachable!() };
            let k = i + 1;
            let mut want = vec!["inp".to_string(), "inn".to_string()];
            if k > 1 {
                want.push(node(k - 1));
            }
            want.push(node(k));
            want.push("gnd".into());
            assert_eq!(nets, &want, "stage {k}");
            assert_eq!(sub, &format!("{cell}_{}", if k == 1 { "first" } else { "upper" }));
        }

        // one stacked unit on each interstage node and 26 on out, every one to gnd
        let mut plates: std::collections::BTreeMap<String, usize> = Default::default();
        for dev in &top.devices {
            if let Device::Mim { top: t, bottom: b, model, .. } = dev {
                let net = if model.ends_with("m3_1") { t } else { b };
                let other = if model.ends_with("m3_1") { b } else { t };
                assert_eq!(other, "gnd", "{model} on {net}");
                *plates.entry(net.clone()).or_default() += 1;
            }
        }
        for k in 1..n {
            assert_eq!(plates.get(&node(k)), Some(&2), "storage on {}", node(k));
        }
        assert_eq!(plates.get("out"), Some(&52));

        // a deep n-well in every stage but the first, and the ports on metal
        let cell_layout = d.layout();
        assert_eq!(cell_layout.on_layer(hue_ladder::tech::Layer::Dnwell).count(), n - 1);
        let mut labels: Vec<&str> = cell_layout.ports.iter().map(|p| p.name.as_str()).collect();
        labels.sort();
        assert_eq!(labels, ["gnd", "inn", "inp", "out"]);
    }
}

#[test]
fn aux_ladder_joins_each_stage_to_the_halves_below() {
    use hue_ladder::netlist::Device;
    for n in [2usize, 3, 4] {
        let d = load(&format!("designs/ccdd_aux{n}.toml"));
        let subckts = d.subckts();
        let cell = format!("ccdd_aux{n}");
        let names: Vec<String> = subckts.iter().map(|s| s.name.clone()).collect();
        let mut want = vec![format!("{cell}_first")];
        if n > 2 {
            want.push(format!("{cell}_upper"));
        }
        want.extend([format!("{cell}_last"), cell.clone()]);
        assert_eq!(names, want);
        let top = subckts.last().unwrap();
        assert_eq!(top.ports, ["inp", "inn", "out", "gnd"]);

        // stage k sits on the halves of stage k-1 and gives its own, the last gives out
        let halves = |k: usize| [format!("h{k}a"), format!("h{k}b")];
        let stages: Vec<&Device> = top.devices.iter().filter(|d| matches!(d, Device::Instance { .. })).collect();
        assert_eq!(stages.len(), n);
        for (i, stage) in stages.iter().enumerate() {
            let Device::Instance { cell: sub, nets, .. } = stage else { unreachable!() };
            let k = i + 1;
            let mut want = vec!["inp".to_string(), "inn".to_string()];
            if k > 1 {
                want.extend(halves(k - 1));
            }
            if k < n {
                want.extend(halves(k));
            } else {
                want.push("out".into());
            }
            want.push("gnd".into());
            assert_eq!(nets, &want, "stage {k}");
            let kind = match k {
                1 => "first",
                k if k == n => "last",
                _ => "upper",
            };
            assert_eq!(sub, &format!("{cell}_{kind}"));
        }

        // the reservoir alone in the top cell, 26 stacked units from out to gnd
        let mut plates = 0;
        for dev in &top.devices {
            if let Device::Mim { top: t, bottom: b, model, .. } = dev {
                let (net, other) = if model.ends_with("m3_1") { (t, b) } else { (b, t) };
                assert_eq!((net.as_str(), other.as_str()), ("out", "gnd"), "{model}");
                plates += 1;
            }
        }
        assert_eq!(plates, 52);

        // every capacitor drawn, a deep n-well in every stage but the first, the ports on metal
        let layout = d.layout();
        assert_eq!(layout.on_layer(Layer::Capm).count(), 12 * n + 6 * (n - 1) + 26);
        assert_eq!(layout.on_layer(Layer::Cap2m).count(), 26);
        assert_eq!(layout.on_layer(Layer::Dnwell).count(), n - 1);
        let mut labels: Vec<&str> = layout.ports.iter().map(|p| p.name.as_str()).collect();
        labels.sort();
        assert_eq!(labels, ["gnd", "inn", "inp", "out"]);
    }
}

#[test]
fn aux_ladder_sizes_each_stage_from_its_own_table() {
    let text = fs::read_to_string(root().join("designs/ccdd_aux3.toml")).unwrap();
    let at = text.find("[last.aux]").unwrap();
    let changed = format!("{}{}", &text[..at], text[at..].replacen("fingers = 8", "fingers = 6", 1));
    let d = design::parse(Path::new("sized.toml"), &changed).expect("a legal sizing");
    let spice = hue_ladder::netlist::file_text("sized.toml", &d.subckts());
    let block = |name: &str| {
        let start = spice.find(&format!(".subckt {name} ")).unwrap();
        let end = start + spice[start..].find(".ends").unwrap();
        spice[start..end].to_string()
    };
    assert!(mos_line(&block("ccdd_aux3_last"), "pa1").contains(" W=15 L=1 nf=6 "), "{spice}");
    assert!(mos_line(&block("ccdd_aux3_upper"), "pa1").contains(" W=20 L=1 nf=8 "), "{spice}");
    assert!(mos_line(&block("ccdd_aux3_first"), "pa1").contains(" W=20 L=1 nf=8 "), "{spice}");
}

fn mos_line<'a>(spice: &'a str, name: &str) -> &'a str {
    spice.lines().find(|l| l.starts_with(&format!("X{name} "))).unwrap_or_else(|| panic!("no X{name}"))
}

#[test]
fn split_sizes_come_from_the_description() {
    let text = fs::read_to_string(root().join("designs/split_stage_upper.toml")).unwrap();
    let changed = text
        .replace("fingers = 8\ndummies = 1\nbody = \"nwa\"", "fingers = 6\ndummies = 1\nbody = \"nwa\"")
        .replace("fingers = 1\nwell = \"nwa\"", "fingers = 2\nwell = \"nwa\"")
        .replace("units = 3\ncolumns = 3", "units = 4\ncolumns = 4")
        .replace("sources = [\"vla\", \"vlb\"]\ndevice = \"sky130_fd_pr__pfet_01v8_lvt\"\nl_um = 0.35", "sources = [\"vla\", \"vlb\"]\ndevice = \"sky130_fd_pr__pfet_01v8_lvt\"\nl_um = 0.5");
    assert_ne!(changed, text);
    let d = design::parse(Path::new("sized.toml"), &changed).expect("a legal sizing");
    let spice = d.netlist().to_spice();
    // a finger takes half of a 0.28 um inner column (0.35 um2, 2.78 um) or all of a 0.29 um end
    // column (0.725 um2, 5.58 um); the selectors have no dummies, so sa1 holds both ends of its row
    assert!(mos_line(&spice, "pa1").ends_with("W=15 L=1 nf=6 ad=2.1 as=2.1 pd=16.68 ps=16.68"), "{spice}");
    assert!(mos_line(&spice, "sa1").ends_with("W=5 L=1 nf=2 ad=0.7 as=1.45 pd=5.56 ps=11.16"), "{spice}");
    assert!(mos_line(&spice, "sa2").ends_with("W=5 L=1 nf=2 ad=0.7 as=0.7 pd=5.56 ps=5.56"), "{spice}");
    assert!(mos_line(&spice, "sd1").contains(" W=30 L=0.5 nf=12 "), "{spice}");
    assert_eq!(spice.lines().filter(|l| l.starts_with("Xs1a")).count(), 4);
    assert_eq!(spice.lines().filter(|l| l.starts_with("Xs1b")).count(), 4);
    let cell = d.layout();
    assert_eq!(cell.on_layer(Layer::Capm).count(), 12 + 8);
}

#[test]
fn split_stages_hold_the_reference_devices() {
    for (cell, wells, nwells) in [
        ("split_stage_first", 0, true),
        ("split_stage_upper", 1, true),
        ("plain_stage_last", 1, false),
    ] {
        let d = load(&format!("designs/{cell}.toml"));
        let spice = d.netlist().to_spice();
        let deep = if wells == 1 { ("vla", "vlb") } else { ("gnd", "gnd") };
        assert_eq!(mos_line(&spice, "mn1").split(' ').take(5).collect::<Vec<_>>(), ["Xmn1", "a", "b", deep.0, deep.0]);
        assert_eq!(mos_line(&spice, "mn2").split(' ').take(5).collect::<Vec<_>>(), ["Xmn2", "b", "a", deep.1, deep.1]);
        let (vha, nwa) = if nwells { ("vha", "nwa") } else { ("out", "out") };
        assert_eq!(mos_line(&spice, "pa1").split(' ').take(5).collect::<Vec<_>>(), ["Xpa1", vha, vha, "a", nwa]);
        assert_eq!(spice.contains("Xsa1 nwa vha a nwa "), nwells, "{cell}");
        assert_eq!(spice.contains("Xsd1 dnw vlb vla dnw "), wells == 1, "{cell}");
        assert_eq!(spice.lines().filter(|l| l.starts_with("Xs1b") && l.contains(" vha inn ")).count(), if nwells { 3 } else { 0 });
        let layout = d.layout();
        assert_eq!(layout.on_layer(Layer::Dnwell).count(), wells, "{cell}");
    }
}

/// The met3 shapes joined to `seed`, by overlap or touch.
fn met3_component(cell: &hue_ladder::geom::Cell, seed: &hue_ladder::geom::Rect) -> Vec<hue_ladder::geom::Rect> {
    let shapes: Vec<_> = cell.on_layer(Layer::Met3).copied().collect();
    let touch = |a: &hue_ladder::geom::Rect, b: &hue_ladder::geom::Rect| a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1;
    let mut seen = vec![false; shapes.len()];
    let mut todo: Vec<usize> = (0..shapes.len()).filter(|&i| touch(&shapes[i], seed)).collect();
    for &i in &todo {
        seen[i] = true;
    }
    while let Some(i) = todo.pop() {
        for j in 0..shapes.len() {
            if !seen[j] && touch(&shapes[i], &shapes[j]) {
                seen[j] = true;
                todo.push(j);
            }
        }
    }
    (0..shapes.len()).filter(|&i| seen[i]).map(|i| shapes[i]).collect()
}

#[test]
fn drive_plates_of_a_ladder_share_one_met3_sheet_with_their_port() {
    use hue_ladder::netlist::Device;
    for rel in ["designs/ccdd_aux2.toml", "designs/ccdd_aux3.toml", "designs/ccdd_aux4.toml", "designs/ccdd_conv3.toml"] {
        let d = load(rel);
        let layout = d.layout();
        let mut components = Vec::new();
        for net in ["inp", "inn"] {
            let port = layout.ports.iter().find(|p| p.name == net).unwrap();
            assert_eq!(port.layer, Layer::Met3, "{rel}: {net} is labelled on its sheet");
            let sheet = met3_component(&layout, &port.rect);
            let plates = layout
                .on_layer(Layer::Capm)
                .filter(|c| sheet.contains(&c.grow(hue_ladder::tech::M3_ENCL_CAPM)))
                .count();
            let drawn: usize = d
                .subckts()
                .iter()
                .filter(|s| s.name != d.netlist().name)
                .map(|s| {
                    let per = s.devices.iter().filter(|x| matches!(x, Device::Mim { bottom, .. } if bottom == net)).count();
                    let uses = d.netlist().devices.iter().filter(|x| matches!(x, Device::Instance { cell, .. } if *cell == s.name)).count();
                    per * uses
                })
                .sum();
            assert!(drawn > 0, "{rel}: no plate on {net}");
            assert_eq!(plates, drawn, "{rel}: plates of {net} on its sheet");
            components.push(sheet);
        }
        assert!(components[0].iter().all(|r| !components[1].contains(r)), "{rel}: inp and inn share met3");
    }
}

#[test]
fn rows_placement_gives_each_half_a_sheet_and_common_centroid_none() {
    let Design::Mim(mut m) = load("designs/pump_pair.toml") else { panic!("not a mim pair") };
    m.placement = hue_ladder::prim::mim::Placement::CommonCentroid;
    assert!(m.sheets().is_empty());
    m.placement = hue_ladder::prim::mim::Placement::Rows;
    let sheets = m.sheets();
    let nets: Vec<&str> = sheets.iter().map(|(n, _)| n.as_str()).collect();
    assert_eq!(nets, ["inp", "inn"]);
    assert!(sheets[0].1.y1 < sheets[1].1.y0, "inp in the lower row");
    let layout = m.layout();
    for (net, sheet) in &sheets {
        let joined = met3_component(&layout, sheet);
        let plates = layout.on_layer(Layer::Capm).filter(|c| joined.contains(&c.grow(hue_ladder::tech::M3_ENCL_CAPM))).count();
        assert_eq!(plates, m.units as usize, "{net}: every plate of the half on one sheet");
    }
}

#[test]
fn sheets_join_only_where_they_face_each_other() {
    use hue_ladder::geom::{Cell, Rect};
    use hue_ladder::prim::mim::join_sheets;
    use hue_ladder::tech::M3_WIDTH;
    let left = Rect::new(0, 0, 10_000, 30_000);
    let mut cell = Cell::new("join");
    // a shared height of one met3 width is joined, 5 nm less is refused and draws nothing
    let face = Rect::new(12_000, 30_000 - M3_WIDTH, 20_000, 60_000);
    assert_eq!(join_sheets(&mut cell, "inp", &left, &face).unwrap(), Rect::new(10_000, 30_000 - M3_WIDTH, 12_000, 30_000));
    let short = Rect::new(12_000, 30_000 - M3_WIDTH + 5, 20_000, 60_000);
    let mut other = Cell::new("join");
    assert!(join_sheets(&mut other, "inp", &left, &short).unwrap_err().contains("inp"));
    assert!(other.shapes.is_empty());
}
