use std::path::PathBuf;
use std::process::ExitCode;

use design::array::{array, channels_of, MAX_CHANNELS, MIN_CHANNELS, SIGNED};
use design::{build, Sizes, NAMES};
use olobank::area::{compare, reported_area};
use olobank::op::{corner, predict_q, run as run_op};
use olobank::views::{write_all, Design};
use olobank::KIT;

const USAGE: &str = "usage: olobank views [--kit ihp-sg13g2] [--out build] [--set NAME=VALUE ...] [CELL ... | arrayN ...]
       olobank area REPORT CELL ...
       olobank wc --temp C --c1 F --c2 F --ib2 A --ib3 A --ib4 A --gm2 GM:GMS:GM_D:GMS_D --gm3 ... --gm4 ...
                  (each --gm once for each half of its pair)
       olobank op [--limits FILE] [--corner NAME] [--vcm V] [--cap F] [--out DIR] CURRENT ...
cells: {cells} (default: all, and the arrays {arrays})
arrays: arrayN, N channels from {min} to {max}
sizes (um): pair_w pair_l mirror_w mirror_l tail_w tail_l cap_unit segment_w segment_l follower_w follower_l
counts: pair_fingers tail_units (units on each of gm1 and gm4: 1 or even)";

fn usage() -> String {
    let arrays: Vec<String> = SIGNED.iter().map(|n| format!("array{n}")).collect();
    USAGE
        .replace("{cells}", &NAMES.join(" "))
        .replace("{arrays}", &arrays.join(" "))
        .replace("{min}", &MIN_CHANNELS.to_string())
        .replace("{max}", &MAX_CHANNELS.to_string())
}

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
    let (command, rest) = args.split_first().ok_or_else(usage)?;
    match command.as_str() {
        "views" => views(rest),
        "area" => area(rest),
        "op" => op(rest),
        "wc" => wc(rest),
        _ => Err(format!("unknown command '{command}'\n{}", usage())),
    }
}

/// Each cell's box from the generator against the area in a signoff report.
fn area(args: &[String]) -> Result<Vec<PathBuf>, String> {
    let (report, names) = args.split_first().ok_or_else(usage)?;
    if names.is_empty() {
        return Err(format!("name the cells to compare\n{}", usage()));
    }
    for name in names {
        let bbox = match channels_of(name) {
            Some(n) => array(n?, &Sizes::default())?.assembly.bbox(),
            None => build(name, &Sizes::default())?.layout.bbox(),
        }
        .ok_or_else(|| format!("{name} is empty"))?;
        let drawn = bbox.area() as f64 / 1e6;
        let reported = reported_area(std::path::Path::new(report), name)?;
        let difference = compare(drawn, reported).map_err(|e| format!("{name}: {e}"))?;
        println!(
            "{name}.area_um2: generator {drawn:.3}, signoff {reported:.3}, {:+.3}%",
            difference * 100.0
        );
    }
    Ok(vec![])
}

/// Operating point of the ota at each tail current, and its gm three ways.
fn op(args: &[String]) -> Result<Vec<PathBuf>, String> {
    let mut limits = PathBuf::from("signoff/channel.limits.toml");
    let mut corner_name = "tt".to_string();
    let mut vcm = 2.0;
    let mut cap = 2e-12;
    let mut out = PathBuf::from("build/op");
    let mut currents = vec![];
    let mut words = args.iter();
    let number = |text: Option<&String>, what: &str| -> Result<f64, String> {
        let text = text.ok_or(format!("{what} needs a value"))?;
        parse_value(text).ok_or(format!("{what}: '{text}' is not a number"))
    };
    while let Some(word) = words.next() {
        match word.as_str() {
            "--limits" => limits = PathBuf::from(words.next().ok_or("--limits needs a file")?),
            "--corner" => corner_name = words.next().ok_or("--corner needs a name")?.clone(),
            "--vcm" => vcm = number(words.next(), "--vcm")?,
            "--cap" => cap = number(words.next(), "--cap")?,
            "--out" => out = PathBuf::from(words.next().ok_or("--out needs a folder")?),
            flag if flag.starts_with('-') => {
                return Err(format!("unknown option '{flag}'\n{}", usage()))
            }
            text => currents.push((
                text.to_string(),
                parse_value(text).ok_or(format!("'{text}' is not a current"))?,
            )),
        }
    }
    if currents.is_empty() {
        return Err(format!("name at least one tail current\n{}", usage()));
    }
    let corner = corner(&limits, &corner_name)?;
    println!("corner tail ib_nA tail_V kappa_tail kappa_in kappa_diode gm_op_uS gm_kappa_uS gm_ac_uS go_nS op_vs_ac_pct kappa_vs_ac_pct fc_kHz phase_mrad q_ratio q_losses q_predicted");
    for (text, current) in currents {
        let folder = out.join(format!("{}_{text}", corner.name));
        let point = run_op(&corner, current, vcm, &folder)?;
        // gm1 and gm4 of the same channel run at a tenth of the tail current
        let damping = run_op(&corner, current / 10.0, vcm, &folder.join("tenth"))?;
        let gm = point.transconductance()?;
        let q = predict_q(&point, &damping, cap)?;
        let percent = |value: f64| 100.0 * (value - gm.from_ac) / gm.from_ac;
        println!(
            "{} {text} {:.3} {:.4} {:.4} {:.4} {:.4} {:.5} {:.5} {:.5} {:.3} {:+.2} {:+.2} {:.2} {:.3} {:.2} {:.2} {:.2}",
            corner.name,
            point.ib * 1e9,
            point.tail_v,
            gm.kappa_tail,
            gm.kappa_in,
            gm.kappa_diode,
            gm.from_op * 1e6,
            gm.from_kappa * 1e6,
            gm.from_ac * 1e6,
            point.go_ac * 1e9,
            percent(gm.from_op),
            percent(gm.from_kappa),
            q.fc / 1e3,
            q.phase * 1e3,
            q.q_ratio,
            q.q_losses,
            q.q
        );
    }
    Ok(vec![])
}

/// Damped centre frequency of the tank from the paper's weak-inversion gm of gm2, gm3 and gm4, with each device's
/// kappa and each tail current from the operating point.
fn wc(args: &[String]) -> Result<Vec<PathBuf>, String> {
    let mut temp = None;
    let mut c1 = None;
    let mut c2 = None;
    let mut tails: [Option<f64>; 3] = [None; 3];
    let mut kappas: [Vec<(f64, f64)>; 3] = Default::default();
    let mut words = args.iter();
    while let Some(word) = words.next() {
        let value = words
            .next()
            .ok_or(format!("{word} needs a value\n{}", usage()))?;
        let number =
            |text: &str| parse_value(text).ok_or(format!("{word}: '{text}' is not a number"));
        match word.as_str() {
            "--temp" => temp = Some(number(value)?),
            "--c1" => c1 = Some(number(value)?),
            "--c2" => c2 = Some(number(value)?),
            "--ib2" | "--ib3" | "--ib4" => {
                let index = word[4..].parse::<usize>().map_err(|_| "no index")? - 2;
                if tails[index].replace(number(value)?).is_some() {
                    return Err(format!("{word} is given twice"));
                }
            }
            "--gm2" | "--gm3" | "--gm4" => {
                let parts: Vec<&str> = value.split(':').collect();
                let [gm_in, gms_in, gm_d, gms_d] = parts[..] else {
                    return Err(format!("{word}: '{value}' is not GM:GMS:GM_D:GMS_D"));
                };
                let kappa = |gm: &str, gms: &str| {
                    design::sizing::kappa_from_op(number(gm)?, number(gms)?)
                        .map_err(|e| format!("{word}: {e}"))
                };
                let pair = (kappa(gm_in, gms_in)?, kappa(gm_d, gms_d)?);
                kappas[word[4..].parse::<usize>().map_err(|_| "no index")? - 2].push(pair);
            }
            _ => return Err(format!("unknown option '{word}'\n{}", usage())),
        }
    }
    let vt = design::sizing::thermal_voltage(temp.ok_or("--temp is missing")?)?;
    let c1 = c1.ok_or("--c1 is missing")?;
    let c2 = c2.ok_or("--c2 is missing")?;
    let mut gm = [0.0; 3];
    for (index, halves) in kappas.iter().enumerate() {
        let ib = tails[index].ok_or(format!("--ib{} is missing", index + 2))?;
        if halves.len() != 2 {
            return Err(format!(
                "--gm{} needs both halves of its pair, given {}",
                index + 2,
                halves.len()
            ));
        }
        for &(kappa_in, kappa_d) in halves {
            gm[index] += design::sizing::gm_weak_devices(ib, kappa_in, kappa_d, vt)
                .map_err(|e| format!("gm{}: {e}", index + 2))?
                / 2.0;
        }
    }
    let wc = design::sizing::damped_wc(gm[0], gm[1], gm[2], c1, c2)?;
    println!(
        "gm2 = {:e}\ngm3 = {:e}\ngm4 = {:e}\nwc_hz = {:e}",
        gm[0],
        gm[1],
        gm[2],
        wc / (2.0 * std::f64::consts::PI)
    );
    Ok(vec![])
}

/// A number with an optional SPICE scale suffix (100n, 2.5u, 50k).
pub fn parse_value(text: &str) -> Option<f64> {
    let (digits, scale) = match text.char_indices().last()? {
        (i, 'f') => (&text[..i], 1e-15),
        (i, 'p') => (&text[..i], 1e-12),
        (i, 'n') => (&text[..i], 1e-9),
        (i, 'u') => (&text[..i], 1e-6),
        (i, 'm') => (&text[..i], 1e-3),
        (i, 'k') => (&text[..i], 1e3),
        _ => (text, 1.0),
    };
    let value: f64 = digits.parse().ok()?;
    value.is_finite().then_some(value * scale)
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
            flag if flag.starts_with('-') => {
                return Err(format!("unknown option '{flag}'\n{}", usage()))
            }
            name => names.push(name.to_string()),
        }
    }
    if kit != KIT {
        return Err(format!(
            "kit '{kit}' is not supported; olobank draws for {KIT} only"
        ));
    }
    if names.is_empty() {
        names = NAMES.iter().map(|n| n.to_string()).collect();
        names.extend(SIGNED.iter().map(|n| format!("array{n}")));
    }
    // every design is built before anything is written, so that a refused name leaves no file
    let designs = names
        .iter()
        .map(|name| match channels_of(name) {
            Some(n) => Ok(Design::Array(array(n?, &sizes)?)),
            None => build(name, &sizes).map(Design::Cell),
        })
        .collect::<Result<Vec<_>, String>>()?;
    write_all(&out, &designs)
}

fn set(sizes: &mut Sizes, assignment: &str) -> Result<(), String> {
    let (key, value) = assignment
        .split_once('=')
        .ok_or_else(|| format!("'{assignment}' is not NAME=VALUE"))?;
    if value.trim().is_empty() {
        return Err(format!("{key} has no value; give it in um as {key}=VALUE"));
    }
    let number: f64 = value
        .parse()
        .map_err(|_| format!("{key}: '{value}' is not a number"))?;
    if key == "pair_fingers" || key == "tail_units" {
        if number.fract() != 0.0 || number < 1.0 {
            return Err(format!("{key} must be a whole count, not {value}"));
        }
        let count = number as u32;
        match key {
            "pair_fingers" => sizes.pair_fingers = count,
            _ => sizes.tail_units = count,
        }
        return Ok(());
    }
    let nm =
        layout::nm(number).ok_or_else(|| format!("{key} = {value} um is not on the 1 nm grid"))?;
    let slot = match key {
        "pair_w" => &mut sizes.pair_w,
        "pair_l" => &mut sizes.pair_l,
        "mirror_w" => &mut sizes.mirror_w,
        "mirror_l" => &mut sizes.mirror_l,
        "tail_w" => &mut sizes.tail_w,
        "tail_l" => &mut sizes.tail_l,
        "cap_unit" => &mut sizes.cap_unit,
        "segment_w" => &mut sizes.segment_w,
        "segment_l" => &mut sizes.segment_l,
        "follower_w" => &mut sizes.follower_w,
        "follower_l" => &mut sizes.follower_l,
        _ => return Err(format!("unknown size '{key}'\n{}", usage())),
    };
    *slot = nm;
    Ok(())
}
