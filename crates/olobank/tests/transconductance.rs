use std::path::{Path, PathBuf};
use std::process::Command;

use olobank::op::{corner, run};

fn limits() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../signoff/channel.limits.toml")
}

fn folder(tag: &str) -> PathBuf {
    let path = std::env::temp_dir().join(format!("olobank-op-{tag}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&path);
    path
}

/// gm of the ota from the sizing equations, with each device's kappa from the operating point,
/// against a small-signal .ac of the same ota, at three tail currents at tt.
#[test]
fn sizing_gm_against_ac() {
    let tt = corner(&limits(), "tt").unwrap();
    for (tag, current) in [("10n", 10e-9), ("100n", 100e-9), ("200n", 200e-9)] {
        let out = folder(tag);
        let point = run(&tt, current, 2.0, &out).unwrap_or_else(|e| panic!("{tag}: {e}"));
        let gm = point.transconductance().unwrap();
        let kappa_error = (gm.from_kappa - gm.from_ac) / gm.from_ac;
        let op_error = (gm.from_op - gm.from_ac) / gm.from_ac;
        assert!(
            kappa_error.abs() < 0.10,
            "{tag}: kappa form {:.4e} S against .ac {:.4e} S",
            gm.from_kappa,
            gm.from_ac
        );
        assert!(
            op_error.abs() < 0.01,
            "{tag}: operating-point form {:.4e} S against .ac {:.4e} S",
            gm.from_op,
            gm.from_ac
        );
        assert!(
            (point.ib / current - 1.0).abs() < 0.05,
            "{tag}: tail carries {:e} A",
            point.ib
        );

        // output conductance by hand: the mirror's output device, and the input device's gds
        // divided down by its degeneration, gds gm_d / (gm_d + gms_in)
        let (load, input, diode) = (
            point.device("load_out").unwrap(),
            point.device("pair_in_n").unwrap(),
            point.device("pair_deg_n").unwrap(),
        );
        let gm_diode = diode.gm + diode.gds;
        let go_hand = load.gds + input.gds * gm_diode / (gm_diode + input.gms());
        assert!(
            (go_hand / point.go_ac - 1.0).abs() < 0.10,
            "{tag}: go by hand {go_hand:.4e} S against .ac {:.4e} S",
            point.go_ac
        );
        std::fs::remove_dir_all(&out).unwrap();
    }
}

#[test]
fn op_command_refuses_bad_input() {
    let cases: [(&[&str], &str); 5] = [
        (&["--corner", "nocorner", "100n"], "no corner 'nocorner'"),
        (&["100x"], "not a current"),
        (&[], "at least one tail current"),
        (
            &["--limits", "no/such/limits.toml", "100n"],
            "no/such/limits.toml",
        ),
        (&["--", "-100n"], "unknown option"),
    ];
    for (args, says) in cases {
        let out = folder("bad");
        let output = Command::new(env!("CARGO_BIN_EXE_olobank"))
            .args(["op", "--out"])
            .arg(&out)
            .args(["--limits"])
            .arg(limits())
            .args(args)
            .output()
            .unwrap();
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success(), "{args:?} passed");
        assert!(
            stderr.contains(says),
            "{args:?}: '{stderr}' does not say {says}"
        );
        assert!(!out.exists(), "{args:?} left a run folder");
    }
}

#[test]
fn negative_current_is_refused_before_ngspice() {
    let tt = corner(&limits(), "tt").unwrap();
    let out = folder("negative");
    assert!(run(&tt, -1e-9, 2.0, &out).unwrap_err().contains("positive"));
    assert!(!out.exists());
}
