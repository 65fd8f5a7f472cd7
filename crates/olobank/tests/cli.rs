use std::path::{Path, PathBuf};
use std::process::Command;

fn folder(tag: &str) -> PathBuf {
    let path = std::env::temp_dir().join(format!("olobank-cli-{tag}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&path);
    path
}

fn files_under(path: &Path) -> usize {
    match std::fs::read_dir(path) {
        Err(_) => 0,
        Ok(entries) => entries
            .flatten()
            .map(|e| {
                if e.path().is_dir() {
                    files_under(&e.path())
                } else {
                    1
                }
            })
            .sum(),
    }
}

fn views(args: &[&str], out: &Path) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_olobank"))
        .arg("views")
        .arg("--out")
        .arg(out)
        .args(args)
        .output()
        .unwrap()
}

fn run(args: &[&str], out: &Path) -> (bool, String) {
    let output = views(args, out);
    (
        output.status.success(),
        String::from_utf8_lossy(&output.stderr).into_owned(),
    )
}

#[test]
fn every_view_of_every_cell_is_written() {
    let out = folder("all");
    let (ok, stderr) = run(&[], &out);
    assert!(ok, "{stderr}");
    // four views of eleven drawn cells and three arrays
    assert_eq!(files_under(&out), 56);
    for name in [
        "ota",
        "replica",
        "cap_array",
        "tail_bank",
        "ladder_segment",
        "channel",
        "bias",
        "array4",
        "array8",
        "array10",
    ] {
        assert!(out.join("gds").join(format!("{name}.gds")).exists());
        assert!(out.join("lef").join(format!("{name}.lef")).exists());
        assert!(out.join("spice").join(format!("{name}.spice")).exists());
        assert!(out.join("lvs").join(format!("{name}.spice")).exists());
    }
    std::fs::remove_dir_all(&out).unwrap();
}

#[test]
fn bad_input_writes_nothing_and_says_why() {
    let cases: [(&[&str], &str); 17] = [
        (&["--kit", "nokit"], "nokit"),
        (&["nocell"], "unknown cell"),
        (&["--set", "pair_l=0.445", "pair"], "Gat.a3"),
        (&["--set", "mirror_l=0.395", "mirror"], "Gat.a4"),
        (&["--set", "tail_w=0.295", "replica"], "finger width"),
        (&["--set", "pair_fingers=3", "pair"], "even finger count"),
        (
            &["--set", "pair_fingers=3", "replica", "ota"],
            "even finger count",
        ),
        (
            &["--set", "cap_unit=9.O75", "cap_array"],
            "cap_unit: '9.O75' is not a number",
        ),
        (
            &["--set", "cap_unit=", "cap_array", "ota"],
            "cap_unit has no value",
        ),
        (&["--set", "cap_unit", "cap_array"], "not NAME=VALUE"),
        (&["cap_array", "--set"], "--set needs NAME=VALUE"),
        (
            &["--set", "cap_unit=1.135", "cap_array", "channel"],
            "MIM.a",
        ),
        (&["--set", "segment_w=0.495", "ladder_segment"], "Rppd.a"),
        (&["--set", "cap_unit=1.135", "channel"], "MIM.a"),
        (&["--set", "tail_units=3", "tail_bank"], "even count"),
        (&["--set", "tail_units=2.5", "channel"], "whole count"),
        (&["--set", "tail_units=0", "channel"], "whole count"),
    ];
    for (args, says) in cases {
        let out = folder("bad");
        let (ok, stderr) = run(args, &out);
        assert!(!ok, "{args:?} passed");
        assert!(
            stderr.contains(says),
            "{args:?}: '{stderr}' does not say {says}"
        );
        assert_eq!(files_under(&out), 0, "{args:?} left files behind");
    }
}

#[test]
fn arrays_past_the_limits_or_garbled_are_refused_with_nothing_written() {
    let cases: [(&[&str], &str); 10] = [
        (&["array1"], "1 channels is outside 2 to 64"),
        (&["array65"], "65 channels is outside 2 to 64"),
        (
            &["array61"],
            "array61: 177410 um2 of cap_cmim is above MIM.gR",
        ),
        (&["array64"], "the largest array that keeps it is array60"),
        (&["channel", "array61"], "above MIM.gR"),
        (&["arrayx"], "is no array"),
        (&["array"], "is no array"),
        (&["array08"], "is no array"),
        // a good cell before the refused array is not written either
        (&["channel", "array65"], "outside 2 to 64"),
        (&["array4", "array3x"], "is no array"),
    ];
    for (args, says) in cases {
        let out = folder("array");
        let output = views(args, &out);
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert_eq!(output.status.code(), Some(2), "{args:?}: {stderr}");
        assert!(
            stderr.contains(says),
            "{args:?}: '{stderr}' does not say {says}"
        );
        assert_eq!(files_under(&out), 0, "{args:?} left files behind");
    }
}

#[test]
fn arrays_at_the_limits_are_written_with_every_view() {
    let out = folder("array_edge");
    let (ok, stderr) = run(&["array2", "array60"], &out);
    assert!(ok, "{stderr}");
    assert_eq!(files_under(&out), 8);
    let netlist = std::fs::read_to_string(out.join("spice").join("array60.spice")).unwrap();
    // 60 channels, 59 segments and the bias cell, each written out as its own instance
    let of = |cell: &str| {
        netlist
            .lines()
            .filter(|l| l.starts_with('X') && l.split_whitespace().last() == Some(cell))
            .count()
    };
    assert_eq!(
        (of("channel"), of("ladder_segment_n60"), of("bias")),
        (60, 59, 1)
    );
    assert!(netlist.contains(".subckt array60 vin vb out0 out1"));
    assert!(!netlist.contains(" m="));
    std::fs::remove_dir_all(&out).unwrap();
}

#[test]
fn sizes_just_at_the_minimum_are_taken() {
    let out = folder("edge");
    let (ok, stderr) = run(
        &[
            "--set",
            "pair_l=0.45",
            "--set",
            "tail_w=0.3",
            "hv_nmos",
            "replica",
        ],
        &out,
    );
    assert!(ok, "{stderr}");
    assert_eq!(files_under(&out), 8);
    std::fs::remove_dir_all(&out).unwrap();
}

fn wc(args: &[&str]) -> (bool, String, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_olobank"))
        .arg("wc")
        .args(args)
        .output()
        .unwrap();
    (
        output.status.success(),
        String::from_utf8_lossy(&output.stdout).into_owned(),
        String::from_utf8_lossy(&output.stderr).into_owned(),
    )
}

const HALVES: [&str; 24] = [
    "--temp",
    "27",
    "--c1",
    "2p",
    "--c2",
    "2p",
    "--ib2",
    "100n",
    "--ib3",
    "100n",
    "--ib4",
    "10n",
    "--gm2",
    "0.85u:1u:0.8u:1u",
    "--gm2",
    "0.85u:1u:0.8u:1u",
    "--gm3",
    "0.85u:1u:0.8u:1u",
    "--gm3",
    "0.85u:1u:0.8u:1u",
    "--gm4",
    "0.085u:0.1u:0.08u:0.1u",
    "--gm4",
    "0.085u:0.1u:0.08u:0.1u",
];

fn wc_hz(args: &[&str]) -> f64 {
    let (ok, stdout, stderr) = wc(args);
    assert!(ok, "{args:?}: {stderr}");
    stdout
        .lines()
        .find_map(|l| l.strip_prefix("wc_hz = "))
        .expect("no wc_hz line")
        .parse()
        .unwrap()
}

/// HALVES with the value after the n-th occurrence of an option replaced.
fn with(option: &str, occurrence: usize, value: &'static str) -> Vec<&'static str> {
    let mut args = HALVES.to_vec();
    let at = args
        .iter()
        .enumerate()
        .filter(|(_, word)| **word == option)
        .nth(occurrence)
        .unwrap()
        .0;
    args[at + 1] = value;
    args
}

#[test]
fn wc_from_the_weak_inversion_gm_of_each_half() {
    // VT = 25.865 mV at 27 C; gm2 = 0.85 * 0.8 * 100n / (2 * 1.8 * VT) = 0.73029 uS, gm4 a tenth of it;
    // sqrt(4 gm2^2 / (2p)^2 - (gm4 / 2p)^2) / 2 / (2 pi) = 58,041.9 Hz
    let value = wc_hz(&HALVES);
    assert!((value / 58_041.9 - 1.0).abs() < 1e-5, "{value}");

    // at 85 C, VT is larger by 358.15 / 300.15, and every gm smaller by as much
    let hot = wc_hz(&with("--temp", 0, "85"));
    assert!(
        (hot / (58_041.9 * 300.15 / 358.15) - 1.0).abs() < 1e-5,
        "{hot}"
    );

    // the halves are averaged, so their order does not matter; 0.75 against 0.85 gives gm2 = 0.68733 uS
    let first = with("--gm2", 1, "0.75u:1u:0.8u:1u");
    let second = with("--gm2", 0, "0.75u:1u:0.8u:1u");
    assert_eq!(wc(&first).1, wc(&second).1);
    assert!(wc(&first).1.contains("gm2 = 6.87331"), "{}", wc(&first).1);

    // the diode's kappa enters as kappa_d / (1 + kappa_d), the input's as kappa_in, so swapping them changes gm
    let swapped = with("--gm2", 0, "0.8u:1u:0.85u:1u");
    let swapped = [
        &swapped[..14],
        &["--gm2", "0.8u:1u:0.85u:1u"],
        &swapped[16..],
    ]
    .concat();
    assert!(
        wc(&swapped).1.contains("gm2 = 7.1055"),
        "{}",
        wc(&swapped).1
    );

    // gm2 and gm3 take their own tail currents
    let unequal = wc_hz(&with("--ib3", 0, "400n"));
    assert!(
        (unequal / (58_041.9 * (4.0f64 - 0.01 / 4.0).sqrt() / (4.0f64 - 0.01).sqrt() * 2.0) - 1.0)
            .abs()
            < 1e-4,
        "{unequal}"
    );
}

#[test]
fn wc_refuses_missing_or_garbled_values() {
    let cases: [(Vec<&str>, &str); 9] = [
        (HALVES[2..].to_vec(), "--temp is missing"),
        ([&HALVES[..10], &HALVES[12..]].concat(), "--ib4 is missing"),
        (
            [&HALVES[..], &["--ib2", "100n"]].concat(),
            "--ib2 is given twice",
        ),
        (HALVES[..22].to_vec(), "--gm4 needs both halves"),
        (with("--c2", 0, "2x"), "'2x' is not a number"),
        (with("--gm2", 0, "1u:1u:1u"), "is not GM:GMS:GM_D:GMS_D"),
        (with("--ib4", 0, "-10n"), "tail current"),
        // kappa just at 1, for the input device and for the diode
        (with("--gm3", 1, "1u:1u:0.8u:1u"), "between 0 and 1"),
        (with("--gm4", 0, "0.085u:0.1u:0.1u:0.1u"), "between 0 and 1"),
    ];
    for (args, says) in cases {
        let (ok, _, stderr) = wc(&args);
        assert!(!ok, "{args:?} passed");
        assert!(
            stderr.contains(says),
            "{args:?}: '{stderr}' does not say {says}"
        );
    }

    // just inside 1 is a kappa
    assert!(wc(&with("--gm3", 1, "0.999u:1u:0.8u:1u")).0);
}
