use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use hue_ladder::model::{self, Ladder};

const TOLERANCE: f64 = 1e-9;

fn close(got: f64, expected: f64, what: &str) {
    assert!((got - expected).abs() < TOLERANCE, "{what}: got {got}, expected {expected}");
}

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("hue-ladder-model-{}-{name}", std::process::id()));
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).unwrap();
    dir
}

fn run_model(file: &Path) -> (bool, i32, String, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_hue-ladder")).arg("model").arg(file).output().unwrap();
    (
        output.status.success(),
        output.status.code().unwrap_or(-1),
        String::from_utf8_lossy(&output.stdout).into_owned(),
        String::from_utf8_lossy(&output.stderr).into_owned(),
    )
}

const GOOD_RUN: &str = "kind conv
stages 3
vin 0.5
vdn 0.08
vdp 1.3e-01
vdcn 2.01
iload 4e-05
period 8.000000e-08
cp 10e-12
";

// reference values

#[test]
fn zero_dbm_into_50_ohm_is_0_632_v_peak_to_peak() {
    let watts = model::dbm_to_watts(0.0);
    close(watts, 1e-3, "0 dBm");

    // 2 sqrt(2 x 1 mW x 50 Ohm) = 2 sqrt(0.1) = 0.63246 V
    let vpp = model::peak_to_peak_volts(watts);
    assert!((vpp - 0.632).abs() < 1e-3, "{vpp} V");
    close(model::peak_volts(watts), 0.1f64.sqrt(), "peak");
    close(model::rms_volts(watts), 0.05f64.sqrt(), "rms");
    close(model::dbm_to_watts(10.0), 10e-3, "10 dBm");
}

#[test]
fn vcr_of_the_reference_ladder() {
    let vcr = model::vcr(1.97, 0.5);
    assert!((vcr - 3.94).abs() < 5e-3, "{vcr}");
}

#[test]
fn pce_as_fraction_and_percent() {
    close(model::pce(0.4e-3, 1e-3), 0.4, "pce");
    close(model::pce_pct(0.4e-3, 1e-3), 40.0, "pce_pct");
}

// equation 7, worked by hand at 3 stages and 0.5 V with drops of 0.08 and 0.13 V:
// 3 x (1.00 - 0.21) = 2.37 V

#[test]
fn equation_7_base_in_both_orders_of_the_drops() {
    close(model::conventional_vdcn(3, 0.5, 0.08, 0.13), 2.37, "0.08, 0.13");
    close(model::conventional_vdcn(3, 0.5, 0.13, 0.08), 2.37, "0.13, 0.08");
}

#[test]
fn equation_7_two_vin_term() {
    // vin 0.6: 3 x (1.20 - 0.21) = 2.97, up by 2 x 3 x 0.1
    close(model::conventional_vdcn(3, 0.6, 0.08, 0.13), 2.97, "0.08, 0.13");
    close(model::conventional_vdcn(3, 0.6, 0.13, 0.08), 2.97, "0.13, 0.08");
}

#[test]
fn equation_7_vdn_term() {
    // vdn up by 0.1 takes 3 x 0.1 off: 3 x (1.00 - 0.31) = 2.07
    close(model::conventional_vdcn(3, 0.5, 0.18, 0.13), 2.07, "0.18, 0.13");
    close(model::conventional_vdcn(3, 0.5, 0.23, 0.08), 2.07, "0.23, 0.08");
}

#[test]
fn equation_7_vdp_term() {
    // vdp up by 0.1 takes 3 x 0.1 off: 3 x (1.00 - 0.31) = 2.07
    close(model::conventional_vdcn(3, 0.5, 0.08, 0.23), 2.07, "0.08, 0.23");
    close(model::conventional_vdcn(3, 0.5, 0.13, 0.18), 2.07, "0.13, 0.18");
}

#[test]
fn equation_7_stage_factor() {
    // 0.79 V a stage
    for (stages, expected) in [(1, 0.79), (2, 1.58), (4, 3.16), (5, 3.95)] {
        close(model::conventional_vdcn(stages, 0.5, 0.08, 0.13), expected, &format!("{stages} stages"));
        close(model::conventional_vdcn(stages, 0.5, 0.13, 0.08), expected, &format!("{stages} stages, swapped"));
    }
}

// equation 12, worked by hand at the same point:
// 3 x (1.50 - 0.21) - 0.50 = 3.37 V

#[test]
fn equation_12_base_in_both_orders_of_the_drops() {
    close(model::split_vdcn(3, 0.5, 0.08, 0.13), 3.37, "0.08, 0.13");
    close(model::split_vdcn(3, 0.5, 0.13, 0.08), 3.37, "0.13, 0.08");
}

#[test]
fn equation_12_three_vin_term() {
    // vin 0.6: 3 x (1.80 - 0.21) - 0.60 = 4.17, up by 3 x 3 x 0.1 - 0.1
    close(model::split_vdcn(3, 0.6, 0.08, 0.13), 4.17, "0.08, 0.13");
    close(model::split_vdcn(3, 0.6, 0.13, 0.08), 4.17, "0.13, 0.08");
}

#[test]
fn equation_12_vdn_term() {
    // vdn up by 0.1 takes 3 x 0.1 off: 3 x (1.50 - 0.31) - 0.50 = 3.07
    close(model::split_vdcn(3, 0.5, 0.18, 0.13), 3.07, "0.18, 0.13");
    close(model::split_vdcn(3, 0.5, 0.23, 0.08), 3.07, "0.23, 0.08");
}

#[test]
fn equation_12_vdp_term() {
    // vdp up by 0.1 takes 3 x 0.1 off: 3 x (1.50 - 0.31) - 0.50 = 3.07
    close(model::split_vdcn(3, 0.5, 0.08, 0.23), 3.07, "0.08, 0.23");
    close(model::split_vdcn(3, 0.5, 0.13, 0.18), 3.07, "0.13, 0.18");
}

#[test]
fn equation_12_stage_factor() {
    // 1.29 V a stage, less 0.50 V once
    for (stages, expected) in [(1, 0.79), (2, 2.08), (4, 4.66), (5, 5.95)] {
        close(model::split_vdcn(stages, 0.5, 0.08, 0.13), expected, &format!("{stages} stages"));
        close(model::split_vdcn(stages, 0.5, 0.13, 0.08), expected, &format!("{stages} stages, swapped"));
    }
}

#[test]
fn equation_12_last_stage_gives_back_one_vin() {
    // vin 0.4: 3 x (1.20 - 0.21) - 0.40 = 2.57, against 2.97 without the last term
    close(model::split_vdcn(3, 0.4, 0.08, 0.13), 2.57, "vin 0.4");
    close(model::split_vdcn(3, 0.4, 0.13, 0.08), 2.57, "vin 0.4, swapped");

    // vin 0.7: 2 x (2.10 - 0.21) - 0.70 = 3.08, against 3.78
    close(model::split_vdcn(2, 0.7, 0.08, 0.13), 3.08, "vin 0.7");
    close(model::split_vdcn(2, 0.7, 0.13, 0.08), 3.08, "vin 0.7, swapped");
}

// droop and error

#[test]
fn droop_of_10_pf_at_40_ua_and_80_ns() {
    // 40 uA x 80 ns / (2 x 10 pF) = 3.2 pC / 20 pF = 0.16 V
    close(model::droop_per_stage(40e-6, 80e-9, 10e-12), 0.16, "droop");
}

#[test]
fn error_on_either_side_of_the_model_row() {
    const LIMIT_PCT: f64 = 20.0;

    // 2.399 against 2.0 is 19.95 %, 2.401 is 20.05 %
    let inside = model::error_pct(2.399, 2.0);
    let outside = model::error_pct(2.401, 2.0);
    assert!((inside - 19.95).abs() < 1e-9 && inside <= LIMIT_PCT, "{inside}");
    assert!((outside - 20.05).abs() < 1e-9 && outside > LIMIT_PCT, "{outside}");

    // R2's case: 2.58 V against 2.01 V
    assert!(model::error_pct(2.58, 2.01) > LIMIT_PCT);
}

#[test]
fn error_has_one_sign_for_equal_distance() {
    // 0.3 V either side of 2.0 V is 15 %
    let above = model::error_pct(2.3, 2.0);
    let below = model::error_pct(1.7, 2.0);
    close(above, 15.0, "above");
    close(below, 15.0, "below");
}

// command

#[test]
fn good_run_file_prints_the_figures() {
    let dir = scratch("good");
    let file = dir.join("model_conv.txt");
    fs::write(&file, GOOD_RUN).unwrap();
    let (ok, _, stdout, stderr) = run_model(&file);
    assert!(ok, "{stderr}");
    assert!(stderr.is_empty(), "{stderr}");

    // 3 x (1.00 - 0.21) = 2.37 V, 0.36 / 2.01 = 17.9104 % rounded up, 40 uA x 80 ns / 20 pF = 160 mV
    let expected = "model_v = 2.3700
vdcn_v = 2.0100
error_pct = 17.911
vdn_mv = 80.00
vdp_mv = 130.00
droop_mv = 160.00
";
    assert_eq!(stdout, expected);
    assert_eq!(fs::read_dir(&dir).unwrap().count(), 1, "the command wrote a file");
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn split_run_file_uses_equation_12() {
    let dir = scratch("split");
    let file = dir.join("model_aux.txt");
    fs::write(&file, GOOD_RUN.replace("kind conv", "kind split").replace("vdcn 2.01", "vdcn 3.37")).unwrap();
    let (ok, _, stdout, stderr) = run_model(&file);
    assert!(ok, "{stderr}");
    assert!(stdout.starts_with("model_v = 3.3700\nvdcn_v = 3.3700\nerror_pct = 0.000\n"), "{stdout}");
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn parsed_run_keeps_every_value() {
    let run = model::parse_run(Path::new("r.txt"), GOOD_RUN).unwrap();
    assert_eq!((run.kind, run.stages), (Ladder::Conventional, 3));
    for (got, expected, what) in [
        (run.vin, 0.5, "vin"),
        (run.vdn, 0.08, "vdn"),
        (run.vdp, 0.13, "vdp"),
        (run.vdcn, 2.01, "vdcn"),
        (run.iload, 40e-6, "iload"),
        (run.period, 80e-9, "period"),
        (run.cp, 10e-12, "cp"),
    ] {
        close(got, expected, what);
    }
}

#[test]
fn bad_run_files_stop_with_file_key_and_reason() {
    let missing_cp: String = GOOD_RUN.lines().filter(|l| !l.starts_with("cp ")).map(|l| format!("{l}\n")).collect();
    let cases: Vec<(&str, Option<String>, &str, &str)> = vec![
        ("missing.txt", None, "(file)", "cannot read"),
        ("empty.txt", Some(String::new()), "(file)", "empty"),
        ("garbled.txt", Some(GOOD_RUN.replace("vin 0.5", "vin 0.5V")), "vin", "is not a number"),
        ("suffix.txt", Some(GOOD_RUN.replace("cp 10e-12", "cp 10p")), "cp", "is not a number"),
        ("infinite.txt", Some(GOOD_RUN.replace("vdn 0.08", "vdn inf")), "vdn", "not finite"),
        ("nan.txt", Some(GOOD_RUN.replace("vdcn 2.01", "vdcn NaN")), "vdcn", "not finite"),
        ("missing_key.txt", Some(missing_cp), "cp", "missing"),
        ("unknown_key.txt", Some(format!("{GOOD_RUN}vaux 0.1\n")), "vaux", "unknown key"),
        ("repeated_key.txt", Some(format!("{GOOD_RUN}vdp 0.2\n")), "vdp", "repeated"),
        ("negative_vdn.txt", Some(GOOD_RUN.replace("vdn 0.08", "vdn -0.08")), "vdn", "negative"),
        ("negative_vdp.txt", Some(GOOD_RUN.replace("vdp 1.3e-01", "vdp -1.3e-01")), "vdp", "negative"),
        ("zero_vdcn.txt", Some(GOOD_RUN.replace("vdcn 2.01", "vdcn 0")), "vdcn", "not above zero"),
        ("negative_vdcn.txt", Some(GOOD_RUN.replace("vdcn 2.01", "vdcn -2.01")), "vdcn", "not above zero"),
        ("zero_period.txt", Some(GOOD_RUN.replace("period 8.000000e-08", "period 0")), "period", "not above zero"),
        ("negative_cp.txt", Some(GOOD_RUN.replace("cp 10e-12", "cp -10e-12")), "cp", "not above zero"),
        ("kind.txt", Some(GOOD_RUN.replace("kind conv", "kind aux")), "kind", "neither conv nor split"),
        ("zero_stages.txt", Some(GOOD_RUN.replace("stages 3", "stages 0")), "stages", "whole number"),
        ("half_stages.txt", Some(GOOD_RUN.replace("stages 3", "stages 2.5")), "stages", "whole number"),
    ];
    let dir = scratch("bad");
    for (name, text, key, reason) in cases {
        let file = dir.join(name);
        if let Some(text) = &text {
            fs::write(&file, text).unwrap();
        }
        let (ok, code, stdout, stderr) = run_model(&file);
        let shown = file.display().to_string();
        assert!(!ok && code == 1, "{name}: exit {code}");
        assert!(stderr.contains(&shown), "{name}: message does not name the file: {stderr}");
        assert!(stderr.contains(&format!("key '{key}'")), "{name}: message does not name {key}: {stderr}");
        assert!(stderr.contains(reason), "{name}: message does not give '{reason}': {stderr}");
        assert!(stdout.is_empty(), "{name}: printed {stdout}");
        assert!(!stderr.contains("error_pct"), "{name}: {stderr}");
    }
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn stray_lines_are_refused_by_number() {
    for (text, line) in [
        (format!("{GOOD_RUN}\n"), 10),
        (GOOD_RUN.replace("vin 0.5", "vin 0.5 V"), 3),
        (GOOD_RUN.replace("stages 3", "stages"), 2),
        (format!("# model run\n{GOOD_RUN}"), 1),
    ] {
        let err = model::parse_run(Path::new("s.txt"), &text).unwrap_err();
        assert_eq!(err.line, Some(line), "{err}");
        assert!(err.to_string().starts_with(&format!("s.txt: line {line}: stray line")), "{err}");
    }

    // through the command, with nothing printed
    let dir = scratch("stray");
    let file = dir.join("stray.txt");
    fs::write(&file, format!("{GOOD_RUN}done\n")).unwrap();
    let (ok, code, stdout, stderr) = run_model(&file);
    assert!(!ok && code == 1, "exit {code}");
    assert!(stderr.contains(&format!("{}: line 10: stray line 'done'", file.display())), "{stderr}");
    assert!(stdout.is_empty(), "{stdout}");
    fs::remove_dir_all(dir).unwrap();
}
