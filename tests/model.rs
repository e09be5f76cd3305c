use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use hue_ladder::model::{self, Drops, Ladder, Run};

const TOLERANCE: f64 = 1e-9;

fn close(got: f64, expected: f64, what: &str) {
    assert!((got - expected).abs() < TOLERANCE, "{what}: got {got}, expected {expected}");
}

fn cases() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/model")
}

fn case(name: &str) -> String {
    fs::read_to_string(cases().join(name)).unwrap()
}

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("hue-ladder-model-{}-{name}", std::process::id()));
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).unwrap();
    dir
}

/// Runs the command from the temporary folder, so that a waves file is found beside its run file
/// and not in the working folder of the tests.
fn run_model(file: &Path) -> (bool, i32, String, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_hue-ladder"))
        .arg("model")
        .arg(file)
        .current_dir(std::env::temp_dir())
        .output()
        .unwrap();
    (
        output.status.success(),
        output.status.code().unwrap_or(-1),
        String::from_utf8_lossy(&output.stdout).into_owned(),
        String::from_utf8_lossy(&output.stderr).into_owned(),
    )
}

/// The text with `from` replaced once, so that a case never passes on an edit that missed.
fn replaced(text: &str, from: &str, to: &str) -> String {
    assert_eq!(text.matches(from).count(), 1, "'{from}' is not in the text exactly once");
    text.replace(from, to)
}

fn without_line(text: &str, start: &str) -> String {
    let kept: String = text.lines().filter(|l| !l.starts_with(start)).map(|l| format!("{l}\n")).collect();
    assert_eq!(kept.lines().count() + 1, text.lines().count(), "no single line starts with '{start}'");
    kept
}

const ONE_STAGE_HEADER: &str = "time node_1a low_1a high_1a node_1b low_1b high_1b";

/// One stage whose half b repeats half a, one row of `time node low high` a sample.
fn one_stage_waves(rows: &[[f64; 4]]) -> String {
    let mut text = format!("{ONE_STAGE_HEADER}\n");
    for [time, node, low, high] in rows {
        text.push_str(&format!("{time:e} {node} {low} {high} {node} {low} {high}\n"));
    }
    text
}

fn one_stage_run(from: &str, to: &str) -> Run {
    let text = format!(
        "kind conv\nstages 1\nvin 0.5\nvdcn 0.6\niload 1e-5\nperiod 8e-8\ncp 1e-11\nwaves w.txt\nfrom {from}\nto {to}\n"
    );
    model::parse_run(Path::new("r.txt"), &text).unwrap()
}

fn one_stage_drops(from: &str, to: &str, rows: &[[f64; 4]]) -> Result<Drops, model::RunError> {
    let waves = model::read_waves(Path::new("w.txt"), &one_stage_waves(rows)).unwrap();
    one_stage_run(from, to).drops(&waves)
}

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

#[test]
fn split_droop_of_40_pf_at_26_ua_and_80_ns() {
    // 26 uA x 80 ns / 40 pF = 2.08 pC / 40 pF = 52 mV
    close(model::split_droop_per_stage(26e-6, 80e-9, 40e-12), 0.052, "split droop");
}

// equation 12 with drops of 0.2 and 0.3 V, worked by hand at 3 stages and 0.5 V:
// 3 x (1.50 - 0.50) - 0.50 = 2.50 V in either order of the drops

#[test]
fn equation_12_term_by_term_with_unequal_drops() {
    close(model::split_vdcn(3, 0.5, 0.2, 0.3), 2.50, "0.2, 0.3");
    close(model::split_vdcn(3, 0.5, 0.3, 0.2), 2.50, "0.3, 0.2");

    // vin 0.6 moves 3 Vin and the last -Vin: 3 x (1.80 - 0.50) - 0.60 = 3.30
    close(model::split_vdcn(3, 0.6, 0.2, 0.3), 3.30, "vin 0.6");
    close(model::split_vdcn(3, 0.6, 0.3, 0.2), 3.30, "vin 0.6, swapped");

    // vdn 0.2 to 0.25 alone: 3 x (1.50 - 0.55) - 0.50 = 2.35; from 0.3 to 0.35 the same
    close(model::split_vdcn(3, 0.5, 0.25, 0.3), 2.35, "vdn 0.25");
    close(model::split_vdcn(3, 0.5, 0.35, 0.2), 2.35, "vdn 0.35");

    // vdp 0.3 to 0.35 alone, and 0.2 to 0.25: 2.35 again
    close(model::split_vdcn(3, 0.5, 0.2, 0.35), 2.35, "vdp 0.35");
    close(model::split_vdcn(3, 0.5, 0.3, 0.25), 2.35, "vdp 0.25");

    // the last stage alone: 3 x (1.50 - 0.50) = 3.00 less 0.50, and at vin 0.6, 3.90 less 0.60
    close(3.0 * (3.0 * 0.5 - 0.5) - model::split_vdcn(3, 0.5, 0.2, 0.3), 0.50, "last stage at 0.5");
    close(3.0 * (3.0 * 0.6 - 0.5) - model::split_vdcn(3, 0.6, 0.3, 0.2), 0.60, "last stage at 0.6");
}

#[test]
fn run_picks_equation_by_kind() {
    let drops = Drops { vdn: 0.2, vdp: 0.3 };
    let mut run = one_stage_run("0", "1e-9");
    run.stages = 3;

    // equation 7: 3 x (1.00 - 0.50) = 1.50, and equation 12 as above, 2.50
    close(run.model_v(drops), 1.50, "conv");
    run.kind = Ladder::Split;
    close(run.model_v(drops), 2.50, "split");
    close(run.model_v(Drops { vdn: 0.3, vdp: 0.2 }), 2.50, "split, swapped");
}

// swinging rails, worked by hand over one period of 360 samples at wt = (i + 90) degrees:
// node a = 1.0 - 0.5 cos(wt) is least, 0.5, at wt = 360 (i = 270) and greatest, 1.5, at wt = 180 (i = 90).
// lower rail 0.8 + 0.5 cos(wt + 60) is 0.8 + 0.5 x 0.5 = 1.05 at the least, so V_DN = 1.05 - 0.5 = 0.55 V,
// where the rail's mean of 0.8 would give 0.30 V.
// upper rail 1.1 + 0.4 cos(wt - 60) is 1.1 - 0.4 x 0.5 = 0.90 at the greatest, so V_DP = 1.5 - 0.9 = 0.60 V,
// where the rail's mean of 1.1 would give 0.40 V.

fn swinging_period() -> (Vec<f64>, Vec<f64>, Vec<f64>) {
    let angle = |i: usize| ((i + 90) as f64).to_radians();
    let node = (0..360).map(|i| 1.0 - 0.5 * angle(i).cos()).collect();
    let low = (0..360).map(|i| 0.8 + 0.5 * (angle(i) + 60f64.to_radians()).cos()).collect();
    let high = (0..360).map(|i| 1.1 + 0.4 * (angle(i) - 60f64.to_radians()).cos()).collect();
    (node, low, high)
}

fn mean(values: &[f64]) -> f64 {
    values.iter().sum::<f64>() / values.len() as f64
}

#[test]
fn swinging_lower_rail_is_read_at_the_node_minimum() {
    let (node, low, _) = swinging_period();
    let vdn = model::drop_below(&node, &low);
    close(vdn, 0.55, "V_DN");

    let least = node.iter().cloned().fold(f64::INFINITY, f64::min);
    let at_mean = mean(&low) - least;
    close(at_mean, 0.30, "V_DN with the rail at its mean");
    assert!(vdn - at_mean > 0.2, "{vdn} against {at_mean}");
}

#[test]
fn swinging_upper_rail_is_read_at_the_node_maximum() {
    let (node, _, high) = swinging_period();
    let vdp = model::drop_above(&node, &high);
    close(vdp, 0.60, "V_DP");

    let greatest = node.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
    let at_mean = greatest - mean(&high);
    close(at_mean, 0.40, "V_DP with the rail at its mean");
    assert!(vdp - at_mean > 0.15, "{vdp} against {at_mean}");
}

// least and greatest

#[test]
fn least_node_before_and_after_the_greatest() {
    // least 0.1 at index 1 with lower rail 0.5: 0.4; greatest 0.9 at index 3 with upper rail 0.7: 0.2
    let node = [0.4, 0.1, 0.6, 0.9, 0.5];
    let low = [0.2, 0.5, 0.3, 0.1, 0.0];
    let high = [0.6, 0.8, 0.5, 0.7, 0.3];
    close(model::drop_below(&node, &low), 0.4, "least first");
    close(model::drop_above(&node, &high), 0.2, "least first");

    let reversed = |values: &[f64]| values.iter().rev().cloned().collect::<Vec<f64>>();
    close(model::drop_below(&reversed(&node), &reversed(&low)), 0.4, "greatest first");
    close(model::drop_above(&reversed(&node), &reversed(&high)), 0.2, "greatest first");
}

#[test]
fn deeper_of_two_minima_in_either_order() {
    // 0.1 under 0.3 gives 0.2; the shallower 0.2 under 0.9 would give 0.7
    let rail = [0.0, 0.9, 0.0, 0.3, 0.0];
    close(model::drop_below(&[0.5, 0.2, 0.6, 0.1, 0.5], &rail), 0.2, "deeper second");
    let rail = [0.0, 0.3, 0.0, 0.9, 0.0];
    close(model::drop_below(&[0.5, 0.1, 0.6, 0.2, 0.5], &rail), 0.2, "deeper first");
}

#[test]
fn higher_of_two_maxima_in_either_order() {
    // 1.4 over 1.3 gives 0.1; the lower 1.2 over 0.7 would give 0.5
    let rail = [0.0, 0.7, 0.0, 1.3, 0.0];
    close(model::drop_above(&[0.5, 1.2, 0.6, 1.4, 0.5], &rail), 0.1, "higher second");
    let rail = [0.0, 1.3, 0.0, 0.7, 0.0];
    close(model::drop_above(&[0.5, 1.4, 0.6, 1.2, 0.5], &rail), 0.1, "higher first");
}

#[test]
fn equal_extremes_take_the_first() {
    // 1.0 - 0.2 = 0.8 at the first least, where the second would give 1.2
    close(model::drop_below(&[0.2, 0.5, 0.2], &[1.0, 0.0, 1.4]), 0.8, "least");
    // 0.9 - 0.6 = 0.3 at the first greatest, where the second would give 0.7
    close(model::drop_above(&[0.9, 0.5, 0.9], &[0.6, 0.0, 0.2]), 0.3, "greatest");
}

#[test]
fn negative_drops_are_kept() {
    // the node stays above its lower rail and below its upper one: 0.2 - 0.3 and 0.6 - 0.8
    close(model::drop_below(&[0.5, 0.3], &[0.1, 0.2]), -0.1, "V_DN");
    close(model::drop_above(&[0.5, 0.6], &[0.9, 0.8]), -0.2, "V_DP");

    let drops = one_stage_drops("0", "1e-9", &[[0.0, 0.5, 0.1, 0.9], [1e-9, 0.3, 0.2, 0.8]]).unwrap();
    close(drops.vdn, -0.1, "V_DN through the waves");
    close(drops.vdp, 0.5 - 0.9, "V_DP through the waves");
}

// window

#[test]
fn window_takes_both_ends() {
    let time = [0.0, 1.0, 2.0, 3.0, 4.0];
    assert_eq!(model::window(&time, 1.0, 3.0), 1..4);
    assert_eq!(model::window(&time, 0.999, 3.001), 1..4);
    assert_eq!(model::window(&time, 1.001, 2.999), 2..3);
    assert_eq!(model::window(&time, 0.0, 4.0), 0..5);
    assert_eq!(model::window(&time, 1.2, 1.8), 2..2);
}

#[test]
fn samples_just_outside_the_window_never_win() {
    // inside 1 to 3 ns: least -0.1 at 1 ns on a rail of 0.05 gives 0.15, greatest 1.2 at 3 ns under 1.0 gives 0.2.
    // just outside, -0.9 at 0.999 ns would give 0.9 and 2.0 at 3.001 ns would give 1.0
    let rows = [
        [0.999e-9, -0.9, 0.0, 1.0],
        [1e-9, -0.1, 0.05, 1.0],
        [2e-9, 0.5, 0.0, 1.0],
        [3e-9, 1.2, 0.0, 1.0],
        [3.001e-9, 2.0, 0.0, 1.0],
    ];
    let drops = one_stage_drops("1e-9", "3e-9", &rows).unwrap();
    close(drops.vdn, 0.15, "V_DN");
    close(drops.vdp, 0.2, "V_DP");

    // the same rows over the whole span pick the outer samples
    let drops = one_stage_drops("0.999e-9", "3.001e-9", &rows).unwrap();
    close(drops.vdn, 0.9, "V_DN, whole span");
    close(drops.vdp, 1.0, "V_DP, whole span");
}

#[test]
fn window_needs_two_samples_inside_the_data() {
    let rows = [[1e-9, 0.0, 0.0, 1.0], [2e-9, 1.0, 0.0, 1.0], [3e-9, 0.5, 0.0, 1.0]];
    assert!(one_stage_drops("1e-9", "3e-9", &rows).is_ok(), "whole data");
    assert!(one_stage_drops("1.5e-9", "3e-9", &rows).is_ok(), "two samples");

    for (from, to, reason) in [
        ("1.5e-9", "2.5e-9", "1 samples lie"),
        ("1.2e-9", "1.8e-9", "0 samples lie"),
        ("0.9e-9", "3e-9", "before the first sample"),
        ("1e-9", "3.1e-9", "after the last sample"),
    ] {
        let err = one_stage_drops(from, to, &rows).unwrap_err();
        let text = err.to_string();
        assert!(text.starts_with("w.txt: column 'time': "), "{from} to {to}: {text}");
        assert!(text.contains(reason), "{from} to {to}: {text}");
    }
}

#[test]
fn drops_average_every_half() {
    // V_DN 0.1 and 0.3, V_DP 0.2 and 0.6 in the halves of one stage: means 0.2 and 0.4
    let text = format!("{ONE_STAGE_HEADER}\n0 -0.1 0 1 -0.3 0 1\n1e-9 1.2 0 1 1.6 0 1\n");
    let waves = model::read_waves(Path::new("w.txt"), &text).unwrap();
    let drops = one_stage_run("0", "1e-9").drops(&waves).unwrap();
    close(drops.vdn, 0.2, "V_DN");
    close(drops.vdp, 0.4, "V_DP");
}

// waves file

#[test]
fn waves_keep_ngspice_columns_in_any_order() {
    let waves = model::read_waves(Path::new("conv_waves.txt"), &case("conv_waves.txt")).unwrap();
    assert_eq!(waves.names.len(), 14);
    assert_eq!(waves.time().len(), 6);
    close(waves.time()[5], 5e-9, "last time");
    close(waves.column("out").unwrap()[2], 1.54, "out");
    close(waves.column("high_1b").unwrap()[1], 0.77, "high_1b");
    assert!(waves.column("node_3a").is_none());
}

#[test]
fn equal_times_are_accepted() {
    let text = format!("{ONE_STAGE_HEADER}\n0 0 0 1 0 0 1\n1e-9 0 0 1 0 0 1\n1e-9 0 0 1 0 0 1\n");
    assert!(model::read_waves(Path::new("w.txt"), &text).is_ok());
}

#[test]
fn waves_path_follows_the_run_file() {
    let mut run = one_stage_run("0", "1e-9");
    assert_eq!(run.waves_path(Path::new("build/model/run.txt")), PathBuf::from("build/model/w.txt"));
    assert_eq!(run.waves_path(Path::new("run.txt")), PathBuf::from("w.txt"));
    run.waves = PathBuf::from("/data/w.txt");
    assert_eq!(run.waves_path(Path::new("build/model/run.txt")), PathBuf::from("/data/w.txt"));
}

// command

#[test]
fn conv_run_prints_every_figure() {
    let (ok, _, stdout, stderr) = run_model(&cases().join("conv_run.txt"));
    assert!(ok, "{stderr}");
    assert!(stderr.is_empty(), "{stderr}");

    // halves inside 1 to 4 ns, V_DN and V_DP:
    // 1a: 0 + 0.10 at 1 ns, 0.95 - 0.81 at 3 ns; 1b: 0 + 0.12 at 3 ns, 0.93 - 0.77 at 1 ns
    // 2a: 0.80 - 0.72 at 1 ns, 1.64 - 1.54 at 3 ns; 2b: 0.81 - 0.71 at 3 ns, 1.67 - 1.55 at 1 ns
    // means 0.40 / 4 = 0.10 and 0.52 / 4 = 0.13; the rows at 0 and 5 ns lie outside and would win
    // 2 x (1.00 - 0.23) = 1.54 V, 0.09 / 1.45 = 6.2069 % rounded up, 30 uA x 80 ns / 20 pF = 120 mV
    let expected = "model_v = 1.5400
vdcn_v = 1.4500
error_pct = 6.207
vdn_mv = 100.00
vdp_mv = 130.00
droop_mv = 120.00
";
    assert_eq!(stdout, expected);
}

#[test]
fn split_run_prints_every_figure() {
    let dir = scratch("split");
    let file = dir.join("model_aux.txt");
    let waves = cases().join("split_waves.txt");
    fs::write(&file, replaced(&case("split_run.txt"), "waves split_waves.txt", &format!("waves {}", waves.display())))
        .unwrap();
    let (ok, _, stdout, stderr) = run_model(&file);
    assert!(ok, "{stderr}");
    assert!(stderr.is_empty(), "{stderr}");

    // halves inside 1 to 4 ns, each rail read at the node's extreme, V_DN and V_DP:
    // 1a: 0 + 0.18 at 1 ns, 1.30 - 1.02 at 3 ns; 1b: 0 + 0.22 at 3 ns, 1.40 - 1.08 at 1 ns
    // 2a: 1.30 - 1.11 at 1 ns, 2.40 - 2.11 at 3 ns; 2b: 1.33 - 1.12 at 3 ns, 2.45 - 2.14 at 1 ns
    // means 0.80 / 4 = 0.20 and 1.20 / 4 = 0.30
    // 2 x (1.50 - 0.50) - 0.50 = 1.50 V, 0.20 / 1.30 = 15.3846 % rounded up,
    // 26 uA x 80 ns / 20 pF = 104 mV, 26 uA x 80 ns / 40 pF = 52 mV
    let expected = "model_v = 1.5000
vdcn_v = 1.3000
error_pct = 15.385
vdn_mv = 200.00
vdp_mv = 300.00
droop_mv = 104.00
split_droop_mv = 52.00
";
    assert_eq!(stdout, expected);
    assert_eq!(fs::read_dir(&dir).unwrap().count(), 1, "the command wrote a file");
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn parsed_run_keeps_every_value() {
    let run = model::parse_run(Path::new("r.txt"), &case("split_run.txt")).unwrap();
    assert_eq!((run.kind, run.stages), (Ladder::Split, 2));
    assert_eq!(run.waves, PathBuf::from("split_waves.txt"));
    for (got, expected, what) in [
        (run.vin, 0.5, "vin"),
        (run.vdcn, 1.3, "vdcn"),
        (run.iload, 26e-6, "iload"),
        (run.period, 80e-9, "period"),
        (run.cp, 10e-12, "cp"),
        (run.cs.unwrap(), 40e-12, "cs"),
        (run.from, 1e-9, "from"),
        (run.to, 4e-9, "to"),
    ] {
        close(got, expected, what);
    }

    let run = model::parse_run(Path::new("r.txt"), &case("conv_run.txt")).unwrap();
    assert_eq!((run.kind, run.cs), (Ladder::Conventional, None));
}

#[test]
fn window_limits_of_the_run_file() {
    let conv = case("conv_run.txt");
    let at_zero = replaced(&conv, "from 1E-09", "from 0");
    close(model::parse_run(Path::new("r.txt"), &at_zero).unwrap().from, 0.0, "from 0");
    let short = replaced(&conv, "to 4E-09", "to 1.000001E-09");
    assert!(model::parse_run(Path::new("r.txt"), &short).is_ok(), "to just after from");
}

/// Runs one refused case and checks that it names the file, the key, column or line, and the reason.
fn refused(name: &str, file: &Path, shown: &Path, subject: &str, reason: &str) {
    let (ok, code, stdout, stderr) = run_model(file);
    let shown = format!("{}: ", shown.display());
    assert!(!ok && code == 1, "{name}: exit {code}");
    assert!(stderr.contains(&shown), "{name}: message does not name {shown}: {stderr}");
    assert!(stderr.contains(subject), "{name}: message does not name {subject}: {stderr}");
    assert!(stderr.contains(reason), "{name}: message does not give '{reason}': {stderr}");
    assert!(stdout.is_empty(), "{name}: printed {stdout}");
    assert!(!stderr.contains("error_pct"), "{name}: {stderr}");
}

/// Writes a run file and its waves file under the case's own names.
fn write_case(dir: &Path, name: &str, run: Option<&str>, waves: Option<&str>) -> (PathBuf, PathBuf) {
    let file = dir.join(format!("{name}.txt"));
    let waves_file = dir.join(format!("{name}_waves.txt"));
    if let Some(text) = run {
        fs::write(&file, text.replace("waves conv_waves.txt", &format!("waves {name}_waves.txt"))).unwrap();
    }
    if let Some(text) = waves {
        fs::write(&waves_file, text).unwrap();
    }
    (file, waves_file)
}

#[test]
fn bad_run_files_stop_with_file_key_and_reason() {
    let conv = case("conv_run.txt");
    let split = case("split_run.txt");
    let waves = case("conv_waves.txt");
    let cases: Vec<(&str, Option<String>, &str, &str)> = vec![
        ("missing", None, "(file)", "cannot read"),
        ("empty", Some(String::new()), "(file)", "empty"),
        ("garbled", Some(replaced(&conv, "vin 0.5", "vin 0.5V")), "vin", "is not a number"),
        ("suffix", Some(replaced(&conv, "cp 1E-11", "cp 10p")), "cp", "is not a number"),
        ("infinite", Some(replaced(&conv, "to 4E-09", "to inf")), "to", "not finite"),
        ("nan", Some(replaced(&conv, "vdcn 1.45", "vdcn NaN")), "vdcn", "not finite"),
        ("missing_cp", Some(without_line(&conv, "cp ")), "cp", "missing"),
        ("missing_waves", Some(without_line(&conv, "waves ")), "waves", "missing"),
        ("missing_from", Some(without_line(&conv, "from ")), "from", "missing"),
        ("missing_to", Some(without_line(&conv, "to ")), "to", "missing"),
        ("unknown", Some(format!("{conv}vaux 0.1\n")), "vaux", "unknown key"),
        ("old_vdn", Some(format!("{conv}vdn 0.08\n")), "vdn", "unknown key"),
        ("old_vdp", Some(format!("vdp 0.13\n{conv}")), "vdp", "unknown key"),
        ("repeated", Some(format!("{conv}vin 0.6\n")), "vin", "repeated"),
        ("zero_vdcn", Some(replaced(&conv, "vdcn 1.45", "vdcn 0")), "vdcn", "not above zero"),
        ("negative_vdcn", Some(replaced(&conv, "vdcn 1.45", "vdcn -1.45")), "vdcn", "not above zero"),
        ("zero_period", Some(replaced(&conv, "period 8E-08", "period 0")), "period", "not above zero"),
        ("negative_cp", Some(replaced(&conv, "cp 1E-11", "cp -1E-11")), "cp", "not above zero"),
        ("kind", Some(replaced(&conv, "kind conv", "kind aux")), "kind", "neither conv nor split"),
        ("zero_stages", Some(replaced(&conv, "stages 2", "stages 0")), "stages", "whole number"),
        ("half_stages", Some(replaced(&conv, "stages 2", "stages 2.5")), "stages", "whole number"),
        ("cs_on_conv", Some(format!("{conv}cs 4E-11\n")), "cs", "given for a conv ladder"),
        ("split_without_cs", Some(without_line(&split, "cs ")), "cs", "missing"),
        ("zero_cs", Some(replaced(&split, "cs 4E-11", "cs 0")), "cs", "not above zero"),
        ("negative_cs", Some(replaced(&split, "cs 4E-11", "cs -4E-11")), "cs", "not above zero"),
        ("negative_from", Some(replaced(&conv, "from 1E-09", "from -1E-12")), "from", "negative"),
        ("to_at_from", Some(replaced(&conv, "to 4E-09", "to 1E-09")), "to", "not after from"),
        ("to_before_from", Some(replaced(&conv, "to 4E-09", "to 5E-10")), "to", "not after from"),
    ];
    let dir = scratch("bad_run");
    for (name, text, key, reason) in cases {
        let (file, _) = write_case(&dir, name, text.as_deref(), Some(&waves));
        refused(name, &file, &file, &format!("key '{key}'"), reason);
    }
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn bad_waves_files_stop_with_file_column_and_reason() {
    let conv = case("conv_run.txt");
    let waves = case("conv_waves.txt");
    let row = |line: usize, edit: &dyn Fn(&str) -> String| -> String {
        waves.lines().enumerate().map(|(i, l)| if i + 1 == line { edit(l) } else { l.to_string() } + "\n").collect()
    };
    let drop_last_field = |l: &str| l.trim_end().rsplit_once(' ').unwrap().0.to_string();
    let header_only = waves.lines().next().unwrap().to_string() + "\n";

    let cases: Vec<(&str, String, &str, &str)> = vec![
        ("empty", String::new(), "column 'time'", "empty"),
        ("no_header", without_line(&waves, " time"), "line 1: column 'time'", "header missing"),
        ("blank_header", format!("\n{waves}"), "line 1: column 'time'", "header missing"),
        ("no_rows", header_only, "column 'time'", "no samples"),
        ("missing_high", replaced(&waves, "high_2b", "high_2c"), "line 1: column 'high_2b'", "missing"),
        ("missing_node", replaced(&waves, "node_1a", "node_1c"), "line 1: column 'node_1a'", "missing"),
        ("repeated", replaced(&waves, "out    ", "low_2a "), "line 1: column 'low_2a'", "repeated"),
        ("short_row", row(4, &drop_last_field), "line 4: ", "13 fields, expected 14"),
        ("long_row", row(3, &|l| format!("{l} 1.0")), "line 3: ", "15 fields, expected 14"),
        ("blank_row", row(5, &|_| String::new()), "line 5: ", "0 fields, expected 14"),
        ("not_a_number", replaced(&waves, "9.30000000e-01", "9.3e-01V"), "line 3: column 'node_1b'", "is not a number"),
        ("nan", replaced(&waves, "7.70000000e-01", "nan"), "line 3: column 'high_1b'", "not finite"),
        ("infinite", replaced(&waves, "7.20000000e-01", "-inf"), "line 3: column 'node_2a'", "not finite"),
        ("time_back", replaced(&waves, "2.00000000e-09", "3.50000000e-09"), "line 5: column 'time'", "goes back"),
    ];
    let dir = scratch("bad_waves");
    for (name, text, subject, reason) in cases {
        let (file, waves_file) = write_case(&dir, name, Some(&conv), Some(&text));
        refused(name, &file, &waves_file, subject, reason);
    }

    // a waves file that is not there is named by the run file's key
    let (file, waves_file) = write_case(&dir, "absent", Some(&conv), None);
    refused("absent", &file, &file, &format!("key 'waves': cannot read {}: ", waves_file.display()), "");
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn bad_windows_stop_with_the_waves_file() {
    let conv = case("conv_run.txt");
    let waves = case("conv_waves.txt");
    let window = |from: &str, to: &str| {
        replaced(&replaced(&conv, "from 1E-09", &format!("from {from}")), "to 4E-09", &format!("to {to}"))
    };
    let late_start: String =
        waves.lines().enumerate().filter(|(i, _)| *i != 1).map(|(_, l)| format!("{l}\n")).collect();

    let cases: Vec<(&str, String, &str, &str)> = vec![
        ("one_sample", window("1.5E-09", "2.5E-09"), &waves, "1 samples lie"),
        ("no_sample", window("1.2E-09", "1.8E-09"), &waves, "0 samples lie"),
        ("before_data", window("5E-10", "4E-09"), &late_start, "before the first sample"),
        ("after_data", window("1E-09", "5.1E-09"), &waves, "after the last sample"),
    ];
    let dir = scratch("bad_window");
    for (name, run, text, reason) in cases {
        let (file, waves_file) = write_case(&dir, name, Some(&run), Some(text));
        refused(name, &file, &waves_file, "column 'time'", reason);
    }
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn stray_lines_are_refused_by_number() {
    let conv = case("conv_run.txt");
    for (text, line) in [
        (format!("{conv}\n"), 11),
        (replaced(&conv, "vin 0.5", "vin 0.5 V"), 3),
        (replaced(&conv, "stages 2", "stages"), 2),
        (format!("# model run\n{conv}"), 1),
    ] {
        let err = model::parse_run(Path::new("s.txt"), &text).unwrap_err();
        assert_eq!(err.line, Some(line), "{err}");
        assert!(err.to_string().starts_with(&format!("s.txt: line {line}: stray line")), "{err}");
    }

    // through the command, with nothing printed
    let dir = scratch("stray");
    let file = dir.join("stray.txt");
    fs::write(&file, format!("{conv}done\n")).unwrap();
    let (ok, code, stdout, stderr) = run_model(&file);
    assert!(!ok && code == 1, "exit {code}");
    assert!(stderr.contains(&format!("{}: line 11: stray line 'done'", file.display())), "{stderr}");
    assert!(stdout.is_empty(), "{stdout}");
    fs::remove_dir_all(dir).unwrap();
}
