use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use hue_ladder::{design, model, netlist, write};

const USAGE: &str = "usage: hue-ladder build DESIGN.toml [DESIGN.toml ...] --out DIR\n       hue-ladder model RUN_FILE";

fn build(designs: &[PathBuf], out: &Path) -> Result<Vec<PathBuf>, String> {
    // every description is read and drawn before anything is written
    let mut files: Vec<(PathBuf, Vec<u8>)> = Vec::new();
    let mut names = std::collections::BTreeSet::new();
    for path in designs {
        let text = fs::read_to_string(path).map_err(|e| format!("{}: cannot read: {e}", path.display()))?;
        let d = design::parse(path, &text).map_err(|e| e.to_string())?;
        if !names.insert(d.cell_name().to_string()) {
            return Err(format!("{}: key 'cell': '{}' is built twice", path.display(), d.cell_name()));
        }
        let cell = d.layout();
        let gds = write::gds_bytes(&cell).map_err(|e| format!("{}: {e}", path.display()))?;
        let source = path.to_string_lossy().replace('\\', "/");
        let spice = netlist::file_text(&source, &d.subckts());
        files.push((out.join("gds").join(format!("{}.gds", d.cell_name())), gds));
        files.push((out.join("netlists").join(format!("{}.spice", d.cell_name())), spice.into_bytes()));
    }
    let mut written = Vec::new();
    for (path, bytes) in files {
        let dir = path.parent().expect("parent");
        fs::create_dir_all(dir).map_err(|e| format!("{}: {e}", dir.display()))?;
        let tmp = path.with_extension("tmp");
        fs::write(&tmp, &bytes).map_err(|e| format!("{}: {e}", tmp.display()))?;
        fs::rename(&tmp, &path).map_err(|e| format!("{}: {e}", path.display()))?;
        written.push(path);
    }
    Ok(written)
}

fn run_model(file: &Path) -> Result<String, String> {
    let text = fs::read_to_string(file).map_err(|e| {
        model::RunError {
            file: file.to_path_buf(),
            line: None,
            subject: model::Subject::Key("(file)".into()),
            reason: format!("cannot read: {e}"),
        }
        .to_string()
    })?;
    let run = model::parse_run(file, &text).map_err(|e| e.to_string())?;

    let waves_file = run.waves_path(file);
    let waves_text = fs::read_to_string(&waves_file).map_err(|e| {
        model::RunError {
            file: file.to_path_buf(),
            line: None,
            subject: model::Subject::Key("waves".into()),
            reason: format!("cannot read {}: {e}", waves_file.display()),
        }
        .to_string()
    })?;
    let waves = model::read_waves(&waves_file, &waves_text).map_err(|e| e.to_string())?;
    let drops = run.drops(&waves).map_err(|e| e.to_string())?;
    Ok(run.report(drops))
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    if args.first().map(String::as_str) == Some("model") {
        let [_, file] = &args[..] else {
            eprintln!("{USAGE}");
            return ExitCode::from(2);
        };
        return match run_model(Path::new(file)) {
            Ok(report) => {
                print!("{report}");
                ExitCode::SUCCESS
            }
            Err(e) => {
                eprintln!("hue-ladder: {e}");
                ExitCode::FAILURE
            }
        };
    }
    if args.first().map(String::as_str) != Some("build") {
        eprintln!("{USAGE}");
        return ExitCode::from(2);
    }
    let mut designs = Vec::new();
    let mut out = None;
    let mut rest = args[1..].iter();
    while let Some(a) = rest.next() {
        if a == "--out" {
            out = rest.next().map(PathBuf::from);
        } else if a.starts_with('-') {
            eprintln!("hue-ladder: unknown option {a}\n{USAGE}");
            return ExitCode::from(2);
        } else {
            designs.push(PathBuf::from(a));
        }
    }
    let (Some(out), false) = (out, designs.is_empty()) else {
        eprintln!("{USAGE}");
        return ExitCode::from(2);
    };
    match build(&designs, &out) {
        Ok(written) => {
            for p in written {
                println!("wrote {}", p.display());
            }
            ExitCode::SUCCESS
        }
        Err(e) => {
            eprintln!("hue-ladder: {e}");
            ExitCode::FAILURE
        }
    }
}
