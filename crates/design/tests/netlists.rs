use circuit::writers::{lvs, ngspice, read_back};
use circuit::{Circuit, Device, MosKind};
use design::{build, Sizes, NAMES};

#[test]
fn both_writers_give_the_same_devices_sizes_and_nets() {
    for name in NAMES {
        let cell = build(name, &Sizes::default()).unwrap();
        let simulated = read_back(&ngspice(&cell.circuit).unwrap()).unwrap();
        let compared = read_back(&lvs(&cell.circuit).unwrap()).unwrap();
        assert_eq!(simulated, compared, "{name}");
        assert_eq!(simulated.name, name);
        assert_eq!(simulated.ports, cell.circuit.ports);
    }
}

#[test]
fn the_ota_holds_the_planned_devices() {
    let ota = build("ota", &Sizes::default()).unwrap();
    let netlist = read_back(&ngspice(&ota.circuit).unwrap()).unwrap();
    let (ports, devices) = (netlist.ports, netlist.devices);
    assert_eq!(ports, ["inp", "inn", "out", "vf", "vdd", "vss"]);
    let find = |nets: [&str; 4]| {
        devices
            .iter()
            .find(|d| d.nets == nets.map(String::from))
            .unwrap_or_else(|| panic!("no device on {nets:?}"))
    };
    let pair = [
        ["x", "inp", "sp", "vss"],
        ["sp", "sp", "tail", "vss"],
        ["sn", "sn", "tail", "vss"],
        ["out", "inn", "sn", "vss"],
    ];
    for nets in pair {
        let d = find(nets);
        assert_eq!(
            (d.kind, d.w, d.l),
            (MosKind::HvNmos, 16_000, 1000),
            "{nets:?}"
        );
    }
    for nets in [["x", "x", "vdd", "vdd"], ["out", "x", "vdd", "vdd"]] {
        let d = find(nets);
        assert_eq!(
            (d.kind, d.w, d.l),
            (MosKind::HvPmos, 4000, 2000),
            "{nets:?}"
        );
    }
    let tail = find(["tail", "vf", "vss", "vss"]);
    assert_eq!((tail.w, tail.l), (10000, 4000));
    assert_eq!(
        ota.circuit
            .devices
            .iter()
            .filter(|d| d.is_shorted())
            .count(),
        6,
        "a dummy at each end of three rows"
    );
}

fn device(name: &str, nets: [&str; 4]) -> Device {
    Device {
        name: name.into(),
        kind: MosKind::HvNmos,
        drain: nets[0].into(),
        gate: nets[1].into(),
        source: nets[2].into(),
        body: nets[3].into(),
        w: 1000,
        l: 1000,
        fingers: 1,
    }
}

#[test]
fn garbled_or_empty_descriptions_are_refused() {
    let empty = Circuit::new("empty", &["a"]);
    assert!(ngspice(&empty).is_err() && lvs(&empty).is_err());

    let mut good = Circuit::new("good", &["d", "g", "s", "b"]);
    good.devices.push(device("m1", ["d", "g", "s", "b"]));
    assert!(ngspice(&good).is_ok());

    let mut cases = vec![];
    let mut bad = good.clone();
    bad.devices[0].gate = "g x".into();
    cases.push(("a net with a space", bad));
    let mut bad = good.clone();
    bad.devices.push(device("m1", ["d", "g", "s", "b"]));
    cases.push(("a repeated device", bad));
    let mut bad = good.clone();
    bad.devices[0].w = 0;
    cases.push(("a device of no width", bad));
    let mut bad = good.clone();
    bad.devices[0].fingers = 3;
    cases.push(("a width that does not split into its fingers", bad));
    let mut bad = good.clone();
    bad.ports.push("z".into());
    cases.push(("a port that reaches no device", bad));
    let mut bad = good.clone();
    bad.ports.push("d".into());
    cases.push(("a repeated port", bad));
    let mut bad = good.clone();
    bad.name = "1cell".into();
    cases.push(("a garbled cell name", bad));
    for (what, circuit) in cases {
        assert!(ngspice(&circuit).is_err(), "ngspice took {what}");
        assert!(lvs(&circuit).is_err(), "lvs took {what}");
    }
}

#[test]
fn garbled_or_empty_netlists_are_not_read() {
    let cases = [
        "",
        "* only a comment\n",
        ".subckt a d g s b\n.ends\n",
        ".subckt a d g s b\nXm d g s b sg13_hv_nmos w=1u l=1u\n",
        ".subckt a d g s b\nXm d g s b nokit_nmos w=1u l=1u\n.ends\n",
        ".subckt a d g s b\nXm d g s b sg13_hv_nmos w=1u\n.ends\n",
        ".subckt a d g s b\nXm d g s b sg13_hv_nmos w=1x l=1u\n.ends\n",
        ".subckt a d g s b\nXm d g s b sg13_hv_nmos w=1u l=1u ng=0\n.ends\n",
        ".subckt a d g s b\nRm d g 1k\n.ends\n",
    ];
    for text in cases {
        assert!(read_back(text).is_err(), "read {text:?}");
    }
    assert!(
        read_back(".subckt a d g s b\nXm d g s b sg13_hv_nmos w=1u l=1u ng=2\n.ends\n").is_ok()
    );
}

#[test]
fn single_devices_keep_drain_and_source_on_their_ports() {
    for (name, body) in [("hv_nmos", "vss"), ("hv_pmos", "vdd")] {
        let cell = build(name, &Sizes::default()).unwrap();
        let d = &cell.circuit.devices[0];
        assert_eq!(d.nets(), ["d", "g", "s", body], "{name}");
    }
}

#[test]
fn an_array_writes_each_subcircuit_once_before_it_and_flattens_to_its_cells() {
    let array = design::array::array(3, &Sizes::default()).unwrap();
    let text = ngspice(&array.circuit).unwrap();
    let defined: Vec<&str> = text
        .lines()
        .filter_map(|l| l.strip_prefix(".subckt "))
        .map(|l| l.split_whitespace().next().unwrap())
        .collect();
    assert_eq!(defined, ["channel", "ladder_segment_n3", "bias", "array3"]);
    assert!(text.contains("Xs1 tap1 trim_top vss ladder_segment_n3\n"));
    assert!(text.contains("Xc0 vin out0 vcm trim_bottom vb vdd vss channel\n"));

    // the flat circuit holds every device of every instance, with its inner nets named after the instance
    let flat = array.circuit.flatten().unwrap();
    let count = |name: &str| {
        build(name, &Sizes::default())
            .unwrap()
            .circuit
            .devices
            .len()
    };
    assert_eq!(flat.devices.len(), 3 * count("channel") + count("bias"));
    // each of the two segments folds into five bodies, so that array3 spans the band of array8
    assert_eq!(flat.resistors.len(), 2 * 5 + design::bias::PTAT_SEGMENTS);
    assert!(flat
        .devices
        .iter()
        .any(|d| d.gate == "trim_top" && d.drain == "c2_t1"));
    let simulated = read_back(&ngspice(&flat).unwrap()).unwrap();
    let compared = read_back(&lvs(&flat).unwrap()).unwrap();
    assert_eq!(simulated, compared);
}

#[test]
fn an_instance_of_an_undefined_or_mismatched_circuit_is_refused() {
    let array = design::array::array(2, &Sizes::default()).unwrap();
    let mut unknown = array.circuit.clone();
    unknown.instances[0].cell = "nocell".into();
    assert!(unknown.validate().unwrap_err().contains("not defined"));
    let mut short = array.circuit.clone();
    short.instances[1].nets.pop();
    assert!(short.validate().unwrap_err().contains("nets to the"));
    let mut twice = array.circuit.clone();
    let first = twice.children[0].clone();
    twice.children.push(first);
    assert!(twice.validate().unwrap_err().contains("defined twice"));
    let mut garbled = array.circuit.clone();
    garbled.instances[0].nets[0] = "v in".into();
    assert!(garbled.validate().unwrap_err().contains("garbled net"));
    assert!(ngspice(&short).is_err() && lvs(&short).is_err());
}
