use std::path::PathBuf;
use std::process::ExitCode;

use olobank::area::{compare, reported_area};
use olobank::cells::{build, Sizes, NAMES};
use olobank::views::write_all;
use olobank::KIT;

const USAGE: &str = "usage: olobank views [--kit ihp-sg13g2] [--out build] [--set NAME=UM ...] [CELL ...]
       olobank area REPORT CELL ...
cells: hv_nmos hv_pmos mirror pair replica ota (default: all)
sizes (um): pair_w pair_l pair_fingers mirror_w mirror_l tail_w tail_l";

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(&args) {
        Ok(written) => {
            for path in written {
                println!("{}", path.display());
            }
            ExitCode::SUCCESS
        }
        Err(message) => {
            eprintln!("olobank: {message}");
            ExitCode::from(2)
        }
    }
}

fn run(args: &[String]) -> Result<Vec<PathBuf>, String> {
    let (command, rest) = args.split_first().ok_or(USAGE)?;
    match command.as_str() {
        "views" => views(rest),
        "area" => area(rest),
        _ => Err(format!("unknown command '{command}'\n{USAGE}")),
    }
}

/// Each cell's box from the generator against the area in a signoff report.
fn area(args: &[String]) -> Result<Vec<PathBuf>, String> {
    let (report, names) = args.split_first().ok_or(USAGE)?;
    if names.is_empty() {
        return Err(format!("name the cells to compare\n{USAGE}"));
    }
    for name in names {
        let cell = build(name, &Sizes::default())?;
        let bbox = cell.layout.bbox().ok_or_else(|| format!("{name} is empty"))?;
        let drawn = bbox.area() as f64 / 1e6;
        let reported = reported_area(std::path::Path::new(report), name)?;
        let difference = compare(drawn, reported).map_err(|e| format!("{name}: {e}"))?;
        println!("{name}.area_um2: generator {drawn:.3}, signoff {reported:.3}, {:+.3}%", difference * 100.0);
    }
    Ok(vec![])
}

fn views(rest: &[String]) -> Result<Vec<PathBuf>, String> {
    let mut kit = KIT.to_string();
    let mut out = PathBuf::from("build");
    let mut sizes = Sizes::default();
    let mut names = vec![];
    let mut words = rest.iter();
    while let Some(word) = words.next() {
        match word.as_str() {
            "--kit" => kit = words.next().ok_or("--kit needs a name")?.clone(),
            "--out" => out = PathBuf::from(words.next().ok_or("--out needs a folder")?),
            "--set" => set(&mut sizes, words.next().ok_or("--set needs NAME=VALUE")?)?,
            flag if flag.starts_with('-') => return Err(format!("unknown option '{flag}'\n{USAGE}")),
            name => names.push(name.to_string()),
        }
    }
    if kit != KIT {
        return Err(format!("kit '{kit}' is not supported; olobank draws for {KIT} only"));
    }
    if names.is_empty() {
        names = NAMES.iter().map(|n| n.to_string()).collect();
    }
    let cells = names.iter().map(|n| build(n, &sizes)).collect::<Result<Vec<_>, _>>()?;
    write_all(&out, &cells)
}

fn set(sizes: &mut Sizes, assignment: &str) -> Result<(), String> {
    let (key, value) = assignment.split_once('=').ok_or_else(|| format!("'{assignment}' is not NAME=VALUE"))?;
    let number: f64 = value.parse().map_err(|_| format!("'{value}' is not a number"))?;
    if key == "pair_fingers" {
        if number.fract() != 0.0 || number < 1.0 {
            return Err(format!("pair_fingers must be a whole count, not {value}"));
        }
        sizes.pair_fingers = number as u32;
        return Ok(());
    }
    let nm = layout::nm(number).ok_or_else(|| format!("{key} = {value} um is not on the 1 nm grid"))?;
    let slot = match key {
        "pair_w" => &mut sizes.pair_w,
        "pair_l" => &mut sizes.pair_l,
        "mirror_w" => &mut sizes.mirror_w,
        "mirror_l" => &mut sizes.mirror_l,
        "tail_w" => &mut sizes.tail_w,
        "tail_l" => &mut sizes.tail_l,
        _ => return Err(format!("unknown size '{key}'\n{USAGE}")),
    };
    *slot = nm;
    Ok(())
}
