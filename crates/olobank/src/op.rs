use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::process::Command;

use circuit::writers::ngspice;
use design::sizing::{
    degeneration_lead, gm_from_op, gm_weak_devices, kappa_from_op, mirror_lag, q_with_excess_phase,
    thermal_voltage, Tank,
};

use design::{build, Sizes};

/// One corner of the specification, as the locked limits give it.
#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub res: String,
    pub cap: String,
}

/// The [[corner]] tables of a limits file.
pub fn corners(text: &str) -> Result<Vec<Corner>, String> {
    let table: toml::Table = text.parse().map_err(|e| format!("limits file: {e}"))?;
    let list = table
        .get("corner")
        .and_then(|c| c.as_array())
        .ok_or("limits file has no [[corner]] table")?;
    list.iter()
        .map(|entry| {
            let text = |key: &str| entry.get(key).and_then(|v| v.as_str()).map(str::to_string);
            let number = |key: &str| {
                entry
                    .get(key)
                    .and_then(|v| v.as_float().or_else(|| v.as_integer().map(|i| i as f64)))
            };
            let name = text("name").ok_or("a [[corner]] has no name")?;
            let process = text("process").ok_or(format!("corner {name} has no process"))?;
            if !["tt", "ss", "ff", "sf", "fs"].contains(&process.as_str()) {
                return Err(format!("corner {name}: unknown process '{process}'"));
            }
            let passive = |key: &str| -> Result<String, String> {
                match text(key).as_deref() {
                    None => Ok("typ".into()),
                    Some(value @ ("bcs" | "wcs")) => Ok(value.into()),
                    Some(value) => Err(format!(
                        "corner {name}: {key} '{value}' is neither bcs nor wcs"
                    )),
                }
            };
            Ok(Corner {
                vdd: number("vdd").ok_or(format!("corner {name} has no vdd"))?,
                temp: number("temp").ok_or(format!("corner {name} has no temp"))?,
                res: passive("res")?,
                cap: passive("cap")?,
                name,
                process,
            })
        })
        .collect()
}

pub fn corner(limits: &Path, name: &str) -> Result<Corner, String> {
    let text = std::fs::read_to_string(limits).map_err(|e| format!("{}: {e}", limits.display()))?;
    let all = corners(&text)?;
    let names: Vec<&str> = all.iter().map(|c| c.name.as_str()).collect();
    let names = names.join(", ");
    all.into_iter().find(|c| c.name == name).ok_or(format!(
        "no corner '{name}' in {}; it has {names}",
        limits.display()
    ))
}

/// The devices of the ota whose operating point is read, with the name of the model instance inside each kit subcircuit.
pub const PROBED: [(&str, &str); 7] = [
    ("pair_in_p", "nsg13_hv_nmos"),
    ("pair_in_n", "nsg13_hv_nmos"),
    ("pair_deg_p", "nsg13_hv_nmos"),
    ("pair_deg_n", "nsg13_hv_nmos"),
    ("tail_tail", "nsg13_hv_nmos"),
    ("load_x", "nsg13_hv_pmos"),
    ("load_out", "nsg13_hv_pmos"),
];
const QUANTITIES: [&str; 5] = ["ids", "gm", "gmb", "gds", "cgg"];

fn probe(device: &str, model: &str, quantity: &str) -> String {
    format!("@n.xdut.x{device}.{model}[{quantity}]")
}

/// Small-signal values of one device, as magnitudes, in A, S and F.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct DeviceOp {
    pub ids: f64,
    pub gm: f64,
    pub gmb: f64,
    pub gds: f64,
    pub cgg: f64,
}

impl DeviceOp {
    /// Source transconductance: the source moves against gate, bulk and drain at once.
    pub fn gms(&self) -> f64 {
        self.gm + self.gmb + self.gds
    }

    pub fn kappa(&self) -> Result<f64, String> {
        kappa_from_op(self.gm, self.gms())
    }
}

/// The ota at one corner and tail setting: operating point, and the transconductance and output
/// conductance from .ac at 10 Hz.
#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub temp: f64,
    pub ib: f64,
    pub tail_v: f64,
    pub gm_ac: f64,
    pub go_ac: f64,
    pub devices: BTreeMap<String, DeviceOp>,
}

/// The testbench: ota fed by the replica at a tail current, inputs and output at vcm.
pub fn deck(
    corner: &Corner,
    pdk_root: &str,
    tail_current: f64,
    vcm: f64,
) -> Result<String, String> {
    if !(tail_current.is_finite() && tail_current > 0.0) {
        return Err(format!(
            "tail current must be positive, not {tail_current:e} A"
        ));
    }
    let sizes = Sizes::default();
    let models = format!("{pdk_root}/ihp-sg13g2/libs.tech/ngspice/models");
    let mut out = format!(
        "ota operating point at {} and {tail_current:e} A\n",
        corner.name
    );
    writeln!(out, ".lib {models}/cornerMOShv.lib mos_{}", corner.process).unwrap();
    writeln!(out, ".lib {models}/cornerRES.lib res_{}", corner.res).unwrap();
    writeln!(out, ".lib {models}/cornerCAP.lib cap_{}", corner.cap).unwrap();
    writeln!(out, ".temp {}", corner.temp).unwrap();
    for cell in ["replica", "ota"] {
        out.push_str(&ngspice(&build(cell, &sizes)?.circuit)?);
    }
    let vdd = corner.vdd;
    write!(
        out,
        "xrep vf vss replica
xdut inp inn out vf vdd vss ota
vdd vdd 0 {vdd}
vss vss 0 0
vbias bias 0 {vdd}
iset bias vf dc {tail_current:e}
vcm cm 0 {vcm}
vdiff d 0 0 ac 1
einp inp cm d 0 0.5
einn inn cm d 0 -0.5
vout out 0 {vcm}
.control
set num_threads=1
op
"
    )
    .unwrap();
    for (device, model) in PROBED {
        let probes: Vec<String> = QUANTITIES.iter().map(|q| probe(device, model, q)).collect();
        writeln!(out, "print {}", probes.join(" ")).unwrap();
    }
    out.push_str(
        "let ib = -i(vdd) - i(vout)
print ib v(xdut.tail)
ac lin 1 10 10
let gm_ac = real(i(vout))
print gm_ac
alter vdiff ac = 0
alter vout ac = 1
ac lin 1 10 10
let go_ac = -real(i(vout))
print go_ac
.endc
.end
",
    );
    Ok(out)
}

/// Reads what the deck printed. Every probe must appear once with a number, and ngspice must report no error.
pub fn parse(stdout: &str, stderr: &str, temp: f64) -> Result<Point, String> {
    if let Some(line) = stderr
        .lines()
        .chain(stdout.lines())
        .find(|l| l.to_ascii_lowercase().contains("error"))
    {
        return Err(format!("ngspice: {}", line.trim()));
    }
    let mut expected: BTreeMap<String, Option<f64>> = ["ib", "v(xdut.tail)", "gm_ac", "go_ac"]
        .iter()
        .map(|n| (n.to_string(), None))
        .collect();
    for (device, model) in PROBED {
        for quantity in QUANTITIES {
            expected.insert(probe(device, model, quantity), None);
        }
    }
    for line in stdout.lines() {
        let Some((name, value)) = line.split_once(" = ") else {
            continue;
        };
        let name = name.trim();
        let Some(slot) = expected.get_mut(name) else {
            if name.starts_with('@') {
                return Err(format!("unexpected probe in '{}'", line.trim()));
            }
            continue;
        };
        let number: f64 = value
            .trim()
            .parse()
            .map_err(|_| format!("cannot read '{}'", line.trim()))?;
        if !number.is_finite() {
            return Err(format!("non-finite value in '{}'", line.trim()));
        }
        if slot.replace(number).is_some() {
            return Err(format!("{name} printed twice"));
        }
    }
    if let Some((name, _)) = expected.iter().find(|(_, v)| v.is_none()) {
        return Err(format!("ngspice printed no value for {name}"));
    }
    let value = |name: &str| expected[name].unwrap();
    let mut devices = BTreeMap::new();
    for (device, model) in PROBED {
        let get = |quantity: &str| value(&probe(device, model, quantity)).abs();
        devices.insert(
            device.to_string(),
            DeviceOp {
                ids: get("ids"),
                gm: get("gm"),
                gmb: get("gmb"),
                gds: get("gds"),
                cgg: get("cgg"),
            },
        );
    }
    Ok(Point {
        temp,
        ib: value("ib"),
        tail_v: value("v(xdut.tail)"),
        gm_ac: value("gm_ac"),
        go_ac: value("go_ac"),
        devices,
    })
}

/// Writes the deck into its own folder, runs ngspice there with the kit's .spiceinit and reads the result.
pub fn run(corner: &Corner, tail_current: f64, vcm: f64, folder: &Path) -> Result<Point, String> {
    let pdk_root = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
    let text = deck(corner, &pdk_root, tail_current, vcm)?;
    let spiceinit = PathBuf::from(&pdk_root).join("ihp-sg13g2/libs.tech/ngspice/.spiceinit");
    std::fs::create_dir_all(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    std::fs::copy(&spiceinit, folder.join(".spiceinit"))
        .map_err(|e| format!("{}: {e}", spiceinit.display()))?;
    std::fs::write(folder.join("op.sp"), text).map_err(|e| format!("{}: {e}", folder.display()))?;
    let output = Command::new("ngspice")
        .args(["-b", "op.sp"])
        .current_dir(folder)
        .env("PDK", "ihp-sg13g2")
        .output()
        .map_err(|e| format!("cannot start ngspice: {e}"))?;
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    std::fs::write(folder.join("op.log"), format!("{stdout}{stderr}"))
        .map_err(|e| format!("{}: {e}", folder.display()))?;
    if !output.status.success() {
        return Err(format!(
            "ngspice failed ({}) in {}",
            output.status,
            folder.display()
        ));
    }
    parse(&stdout, &stderr, corner.temp)
}

/// gm of the ota three ways: from the operating point of its input devices and diodes, from the
/// weak-inversion equation with their own kappa, and from the .ac run. The small-signal values of
/// the mirror node and the degeneration node give its excess phase.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Transconductance {
    pub from_op: f64,
    pub from_kappa: f64,
    pub from_ac: f64,
    pub kappa_in: f64,
    pub kappa_diode: f64,
    pub kappa_tail: f64,
    pub gms_in: f64,
    pub gm_diode: f64,
    pub gm_mirror: f64,
    pub c_mirror: f64,
    pub c_source: f64,
}

impl Transconductance {
    /// Net phase lag at w in radians: mirror-pole lag less degeneration-node lead.
    pub fn excess_phase(&self, w: f64) -> Result<f64, String> {
        Ok(mirror_lag(w, self.gm_mirror, self.c_mirror)?
            - degeneration_lead(w, self.c_source, self.gm_diode, self.gms_in)?)
    }
}

impl Point {
    pub fn device(&self, name: &str) -> Result<&DeviceOp, String> {
        self.devices
            .get(name)
            .ok_or(format!("no operating point for {name}"))
    }

    pub fn transconductance(&self) -> Result<Transconductance, String> {
        let vt = thermal_voltage(self.temp)?;
        let tail = self.device("tail_tail")?;
        let mut halves = vec![];
        for (input, diode) in [("pair_in_p", "pair_deg_p"), ("pair_in_n", "pair_deg_n")] {
            let (input, diode) = (self.device(input)?, self.device(diode)?);
            // gate and drain of the diode move together, so its conductance is gm + gds
            let gm_diode = diode.gm + diode.gds;
            halves.push([
                gm_from_op(input.gm, input.gms(), gm_diode)?,
                gm_weak_devices(tail.ids, input.kappa()?, diode.kappa()?, vt)?,
                input.kappa()?,
                diode.kappa()?,
                input.gms(),
                gm_diode,
                diode.cgg,
            ]);
        }
        let mean = |i: usize| (halves[0][i] + halves[1][i]) / 2.0;

        // node x holds both mirror gates, and the diode load_x sets its conductance
        let (diode, output) = (self.device("load_x")?, self.device("load_out")?);
        Ok(Transconductance {
            from_op: mean(0),
            from_kappa: mean(1),
            from_ac: self.gm_ac,
            kappa_in: mean(2),
            kappa_diode: mean(3),
            kappa_tail: tail.kappa()?,
            gms_in: mean(4),
            gm_diode: mean(5),
            gm_mirror: diode.gm + diode.gds,
            c_mirror: diode.cgg + output.cgg,
            c_source: mean(6),
        })
    }
}

/// Q of a channel predicted from two operating points of the ota.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct QPrediction {
    pub fc: f64,
    pub q_ratio: f64,
    pub q_losses: f64,
    pub phase: f64,
    pub q: f64,
}

/// A channel whose gm2 and gm3 run at `gyrator` and gm1 and gm4 at `damping`, with capacitors of `cap`.
/// Q is taken from the gm ratio, then with the output conductance of all four on v1 and v2, then with
/// the excess phase of gm2 and gm3 at w0. The excess phase of gm4 is left out.
pub fn predict_q(gyrator: &Point, damping: &Point, cap: f64) -> Result<QPrediction, String> {
    let (large, small) = (gyrator.transconductance()?, damping.transconductance()?);
    let tank = Tank::new(
        small.from_ac,
        large.from_ac,
        large.from_ac,
        small.from_ac,
        cap,
    )?;
    let w = tank.w0();
    let phase = large.excess_phase(w)?;

    // v1 carries the outputs of gm1, gm2 and gm4, v2 only that of gm3
    let q_losses = tank.q_with_losses(gyrator.go_ac + 2.0 * damping.go_ac, gyrator.go_ac)?;
    Ok(QPrediction {
        fc: w / (2.0 * std::f64::consts::PI),
        q_ratio: tank.q(),
        q_losses,
        phase,
        q: q_with_excess_phase(q_losses, phase, phase)?,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIMITS: &str = r#"
kind = "analog"
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
[[corner]]
name = "slow_cold"
process = "ss"
vdd = 3.0
temp = 0
res = "wcs"
cap = "wcs"
"#;

    /// What the deck prints for a balanced ota near 100 nA, one device at a time.
    fn printed() -> String {
        let mut text = String::from(
            "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 1\n",
        );
        let values = [
            ("pair_in_p", [50.6e-9, 1.53e-6, 0.33e-6, 4.5e-9, 15.4e-15]),
            ("pair_in_n", [49.3e-9, 1.49e-6, 0.32e-6, 4.6e-9, 15.3e-15]),
            ("pair_deg_p", [50.6e-9, 1.47e-6, 0.38e-6, 4.1e-9, 16.9e-15]),
            ("pair_deg_n", [49.3e-9, 1.44e-6, 0.37e-6, 4.0e-9, 16.9e-15]),
            ("tail_tail", [99.9e-9, 2.12e-6, 0.71e-6, 4.6e-9, 29.7e-15]),
            ("load_x", [-50.6e-9, 0.957e-6, 0.20e-6, 3.0e-9, 20.0e-15]),
            ("load_out", [-49.3e-9, 0.960e-6, 0.20e-6, 3.0e-9, 20.0e-15]),
        ];
        for (device, numbers) in values {
            let model = PROBED.iter().find(|(d, _)| *d == device).unwrap().1;
            for (quantity, value) in QUANTITIES.iter().zip(numbers) {
                text += &format!("{} = {value:e}\n", probe(device, model, quantity));
            }
        }
        text + "ib = 9.99e-08\nv(xdut.tail) = 5.438931e-01\nNo. of Data Rows : 1\ngm_ac = 6.673563e-07\ngo_ac = 5.1e-09\n"
    }

    #[test]
    fn corners_from_limits() {
        let all = corners(LIMITS).unwrap();
        assert_eq!(all.len(), 2);
        assert_eq!(
            (
                all[0].process.as_str(),
                all[0].vdd,
                all[0].temp,
                all[0].res.as_str()
            ),
            ("tt", 3.3, 27.0, "typ")
        );
        assert_eq!(
            (
                all[1].process.as_str(),
                all[1].vdd,
                all[1].temp,
                all[1].cap.as_str()
            ),
            ("ss", 3.0, 0.0, "wcs")
        );
    }

    #[test]
    fn garbled_limits_are_refused() {
        assert!(corners("kind = \"analog\"\n")
            .unwrap_err()
            .contains("no [[corner]]"));
        assert!(corners("[[corner]\nname = \"tt\"").is_err());
        assert!(corners(&LIMITS.replace("vdd = 3.3\n", ""))
            .unwrap_err()
            .contains("no vdd"));
        assert!(
            corners(&LIMITS.replace("process = \"ss\"", "process = \"xx\""))
                .unwrap_err()
                .contains("unknown process")
        );
        assert!(corners(&LIMITS.replace("res = \"wcs\"", "res = \"high\""))
            .unwrap_err()
            .contains("neither bcs nor wcs"));
    }

    #[test]
    fn deck_names_the_corner_and_every_probe() {
        let slow = &corners(LIMITS).unwrap()[1];
        let text = deck(slow, "/kit", 100e-9, 2.0).unwrap();
        assert!(
            text.contains("cornerMOShv.lib mos_ss")
                && text.contains("res_wcs")
                && text.contains("cap_wcs")
        );
        assert!(
            text.contains(".temp 0")
                && text.contains("vdd vdd 0 3\n")
                && text.contains("vcm cm 0 2\n")
        );
        assert!(text.contains(".subckt ota ") && text.contains(".subckt replica "));
        for (device, model) in PROBED {
            assert!(text.contains(&probe(device, model, "gm")), "{device}");
        }
        assert!(deck(slow, "/kit", 0.0, 2.0).is_err());
        assert!(deck(slow, "/kit", -1e-9, 2.0).is_err());
    }

    #[test]
    fn reads_a_good_run() {
        let point = parse(&printed(), "Note: Starting dynamic gmin stepping\n", 27.0).unwrap();
        assert_eq!(point.devices.len(), PROBED.len());
        let input = point.device("pair_in_p").unwrap();
        assert_eq!(input.gms(), 1.53e-6 + 0.33e-6 + 4.5e-9);
        // pmos currents read as magnitudes
        assert_eq!(point.device("load_x").unwrap().ids, 50.6e-9);
        assert_eq!(
            (point.ib, point.tail_v, point.gm_ac, point.go_ac),
            (9.99e-8, 0.5438931, 6.673563e-7, 5.1e-9)
        );
    }

    #[test]
    fn transconductance_by_hand() {
        let gm = parse(&printed(), "", 27.0)
            .unwrap()
            .transconductance()
            .unwrap();
        // p half: 1.53 * 1.4741 / (1.8645 + 1.4741) = 0.67557 uS; n half: 1.49 * 1.4440 / (1.8146 + 1.4440) = 0.66029 uS
        assert!((gm.from_op - 0.66793e-6).abs() < 2e-10, "{}", gm.from_op);
        // kappa_in 0.82059 and 0.82112, kappa_d 0.79110 and 0.79027, with the tail's 99.9 nA at 25.865 mV
        let hand = |ki: f64, kd: f64| ki * kd * 99.9e-9 / (2.0 * (1.0 + kd) * 0.025865);
        let expected =
            (hand(1.53 / 1.8645, 1.47 / 1.8541) + hand(1.49 / 1.8146, 1.44 / 1.8140)) / 2.0;
        assert!(
            (gm.from_kappa / expected - 1.0).abs() < 1e-3,
            "{} against {expected}",
            gm.from_kappa
        );
        assert!((gm.kappa_tail - 2.12 / 2.8346).abs() < 1e-4);
        assert_eq!(gm.c_mirror, 40.0e-15);
        assert_eq!(gm.gm_mirror, 0.960e-6);
    }

    #[test]
    fn excess_phase_signs() {
        let gm = parse(&printed(), "", 27.0)
            .unwrap()
            .transconductance()
            .unwrap();
        let w = 2.0 * std::f64::consts::PI * 50e3;
        // lag w 40 fF / (2 0.96 uS) = 6.545 mrad, lead w 16.9 fF gms / (gm_d (gms + gm_d)), near 2.98 mrad
        let lag = w * 40.0e-15 / (2.0 * 0.960e-6);
        let lead = |gms: f64, gmd: f64| w * 16.9e-15 * gms / (gmd * (gms + gmd));
        let expected = lag - (lead(1.8645e-6, 1.4741e-6) + lead(1.8146e-6, 1.4440e-6)) / 2.0;
        let phase = gm.excess_phase(w).unwrap();
        assert!(
            (phase / expected - 1.0).abs() < 0.02,
            "{phase} against {expected}"
        );
        assert!(phase > 0.0);
    }

    #[test]
    fn q_prediction_by_hand() {
        let gyrator = parse(&printed(), "", 27.0).unwrap();
        let mut damping = gyrator.clone();
        damping.gm_ac = 0.7e-7;
        damping.go_ac = 0.5e-9;
        let predicted = predict_q(&gyrator, &damping, 2e-12).unwrap();

        // 0.6673563 uS / 70 nS
        assert!(
            (predicted.q_ratio - 9.53366).abs() < 1e-4,
            "{}",
            predicted.q_ratio
        );
        // g1 = 5.1 + 2 * 0.5 nS, g2 = 5.1 nS: sqrt(0.6673563u^2 + 76.1n * 5.1n) / 81.2n = 8.22225
        assert!(
            (predicted.q_losses - 8.22225).abs() < 1e-4,
            "{}",
            predicted.q_losses
        );
        // w0 = 0.6673563 uS / 2 pF
        assert!((predicted.fc - 0.6673563e-6 / 2e-12 / (2.0 * std::f64::consts::PI)).abs() < 1e-6);
        let phase = gyrator
            .transconductance()
            .unwrap()
            .excess_phase(0.6673563e-6 / 2e-12)
            .unwrap();
        assert_eq!(predicted.phase, phase);
        assert!(
            (predicted.q - 8.22225 / (1.0 - 8.22225 * 2.0 * phase)).abs() < 1e-3,
            "{}",
            predicted.q
        );

        // the two points swapped give a tank with no resonance worth the name
        let swapped = predict_q(&damping, &gyrator, 2e-12).unwrap();
        assert!(swapped.q_ratio < 0.2, "{}", swapped.q_ratio);
    }

    #[test]
    fn refuses_broken_runs() {
        let good = printed();
        let missing = good
            .lines()
            .filter(|l| !l.contains("pair_deg_n.nsg13_hv_nmos[gm]"))
            .collect::<Vec<_>>()
            .join("\n");
        assert!(parse(&missing, "", 27.0)
            .unwrap_err()
            .contains("pair_deg_n"));
        let garbled = good.replace("gm_ac = 6.673563e-07", "gm_ac = 6.67x");
        assert!(parse(&garbled, "", 27.0)
            .unwrap_err()
            .contains("cannot read"));
        let twice = format!("{good}ib = 1e-7\n");
        assert!(parse(&twice, "", 27.0).unwrap_err().contains("twice"));
        let stray = format!("{good}@n.xdut.xpair_in_q.nsg13_hv_nmos[gm] = 1e-6\n");
        assert!(parse(&stray, "", 27.0)
            .unwrap_err()
            .contains("unexpected probe"));
        let error = "Error: no such device or model name n.xdut.xpair_in_p.nsg13_hv_nmos\n";
        assert!(parse(&good, error, 27.0)
            .unwrap_err()
            .contains("no such device"));
        assert!(parse(&good.replace("6.673563e-07", "nan"), "", 27.0).is_err());
        assert!(parse("", "", 27.0).is_err());
    }
}
