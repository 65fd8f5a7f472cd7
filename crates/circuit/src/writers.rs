use std::fmt::Write;

use crate::netlist::{Capacitor, Circuit, MosKind, Resistor};

fn microns(nm: i64) -> String {
    let text = format!("{:.3}", nm as f64 / 1000.0);
    let text = text.trim_end_matches('0').trim_end_matches('.');
    format!("{text}u")
}

fn header(circuit: &Circuit, out: &mut String) {
    writeln!(out, ".subckt {} {}", circuit.name, circuit.ports.join(" ")).unwrap();
}

/// Capacitors and resistors, written alike in both netlists.
fn passives(circuit: &Circuit, out: &mut String) {
    for c in &circuit.capacitors {
        writeln!(
            out,
            "X{} {} {} {} w={} l={}",
            c.name,
            c.plus,
            c.minus,
            Capacitor::MODEL,
            microns(c.w),
            microns(c.l)
        )
        .unwrap();
    }
    for r in &circuit.resistors {
        writeln!(
            out,
            "X{} {} {} {} {} w={} l={}",
            r.name,
            r.a,
            r.b,
            r.body,
            Resistor::MODEL,
            microns(r.w),
            microns(r.l)
        )
        .unwrap();
    }
}

/// Instances of the circuit's own subcircuits, written out one by one, never with m=.
fn instances(circuit: &Circuit, out: &mut String) {
    for i in &circuit.instances {
        writeln!(out, "X{} {} {}", i.name, i.nets.join(" "), i.cell).unwrap();
    }
}

/// Each subcircuit that the circuit instantiates, below it first, each once.
fn definitions<'a>(
    circuit: &'a Circuit,
    done: &mut Vec<&'a str>,
    write: &dyn Fn(&Circuit, &mut String),
    out: &mut String,
) {
    for child in &circuit.children {
        if done.contains(&child.name.as_str()) {
            continue;
        }
        definitions(child, done, write, out);
        done.push(&child.name);
        write(child, out);
    }
}

fn ngspice_body(circuit: &Circuit, out: &mut String) {
    header(circuit, out);
    for d in &circuit.devices {
        writeln!(
            out,
            "X{} {} {} {} {} {} w={} l={} ng={}",
            d.name,
            d.drain,
            d.gate,
            d.source,
            d.body,
            d.kind.model(),
            microns(d.w),
            microns(d.l),
            d.fingers
        )
        .unwrap();
    }
    passives(circuit, out);
    instances(circuit, out);
    out.push_str(".ends\n");
}

fn lvs_body(circuit: &Circuit, out: &mut String) {
    header(circuit, out);
    for d in &circuit.devices {
        let finger = d.w / d.fingers as i64;
        for n in 0..d.fingers {
            writeln!(
                out,
                "X{}_f{} {} {} {} {} {} w={} l={}",
                d.name,
                n,
                d.drain,
                d.gate,
                d.source,
                d.body,
                d.kind.model(),
                microns(finger),
                microns(d.l)
            )
            .unwrap();
        }
    }
    passives(circuit, out);
    instances(circuit, out);
    out.push_str(".ends\n");
}

/// The simulation netlist: one kit subcircuit per device, with its finger count, and the subcircuits that
/// the circuit instantiates before it.
pub fn ngspice(circuit: &Circuit) -> Result<String, String> {
    circuit.validate()?;
    let mut out = format!("* {} for ngspice, written by olobank\n", circuit.name);
    definitions(circuit, &mut vec![], &ngspice_body, &mut out);
    ngspice_body(circuit, &mut out);
    Ok(out)
}

/// The LVS netlist: one device per drawn finger, as the layout extracts it, and the subcircuits that the
/// circuit instantiates before it.
pub fn lvs(circuit: &Circuit) -> Result<String, String> {
    circuit.validate()?;
    let mut out = format!("* {} for LVS, written by olobank\n", circuit.name);
    definitions(circuit, &mut vec![], &lvs_body, &mut out);
    lvs_body(circuit, &mut out);
    Ok(out)
}

/// A device read back from either writer, fingers summed.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Summary {
    pub kind: MosKind,
    pub nets: [String; 4],
    pub w: i64,
    pub l: i64,
}

/// Capacitors of one size between one pair of nets, counted.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct CapacitorSummary {
    pub nets: [String; 2],
    pub w: i64,
    pub l: i64,
    pub count: u32,
}

/// Resistors of one size between one pair of ends over one substrate net, counted.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct ResistorSummary {
    pub nets: [String; 3],
    pub w: i64,
    pub l: i64,
    pub count: u32,
}

/// A netlist read back: name, ports, transistors, capacitors and resistors.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Netlist {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Summary>,
    pub capacitors: Vec<CapacitorSummary>,
    pub resistors: Vec<ResistorSummary>,
}

/// Reads a netlist of kit devices back, merging transistors with equal kind, nets and length,
/// and counting capacitors of equal nets and size.
pub fn read_back(text: &str) -> Result<Netlist, String> {
    let mut name = None;
    let mut ports = vec![];
    let mut devices: Vec<Summary> = vec![];
    let mut capacitors: Vec<CapacitorSummary> = vec![];
    let mut resistors: Vec<ResistorSummary> = vec![];
    let mut ended = false;
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        let garbled = || format!("line {}: cannot read '{line}'", number + 1);
        match words[0].to_ascii_lowercase().as_str() {
            ".subckt" => {
                if name.is_some() || words.len() < 2 {
                    return Err(garbled());
                }
                name = Some(words[1].to_string());
                ports = words[2..].iter().map(|w| w.to_string()).collect();
            }
            ".ends" => ended = true,
            _ if words[0].starts_with(['X', 'x'])
                && name.is_some()
                && !ended
                && words.get(3) == Some(&Capacitor::MODEL) =>
            {
                if words.len() != 6 {
                    return Err(garbled());
                }
                let (w, l) = sizes(&words[4..], false).ok_or_else(garbled)?;
                let nets = [1, 2].map(|i| words[i].to_string());
                match capacitors
                    .iter_mut()
                    .find(|c| c.nets == nets && c.w == w && c.l == l)
                {
                    Some(found) => found.count += 1,
                    None => capacitors.push(CapacitorSummary {
                        nets,
                        w,
                        l,
                        count: 1,
                    }),
                }
            }
            _ if words[0].starts_with(['X', 'x'])
                && name.is_some()
                && !ended
                && words.get(4) == Some(&Resistor::MODEL) =>
            {
                if words.len() != 7 {
                    return Err(garbled());
                }
                let (w, l) = sizes(&words[5..], false).ok_or_else(garbled)?;
                let nets = [1, 2, 3].map(|i| words[i].to_string());
                match resistors
                    .iter_mut()
                    .find(|r| r.nets == nets && r.w == w && r.l == l)
                {
                    Some(found) => found.count += 1,
                    None => resistors.push(ResistorSummary {
                        nets,
                        w,
                        l,
                        count: 1,
                    }),
                }
            }
            _ if words[0].starts_with(['X', 'x']) && name.is_some() && !ended => {
                if words.len() < 8 {
                    return Err(garbled());
                }
                let kind = match words[5] {
                    "sg13_hv_nmos" => MosKind::HvNmos,
                    "sg13_hv_pmos" => MosKind::HvPmos,
                    _ => return Err(garbled()),
                };
                let (w, l) = sizes(&words[6..], true).ok_or_else(garbled)?;
                let nets = [1, 2, 3, 4].map(|i| words[i].to_string());
                match devices
                    .iter_mut()
                    .find(|d| d.kind == kind && d.nets == nets && d.l == l)
                {
                    Some(found) => found.w += w,
                    None => devices.push(Summary { kind, nets, w, l }),
                }
            }
            _ => return Err(garbled()),
        }
    }
    let name = name.ok_or("no .subckt line")?;
    if !ended {
        return Err(format!("{name} has no .ends line"));
    }
    if devices.is_empty() && capacitors.is_empty() && resistors.is_empty() {
        return Err(format!("{name} holds no device"));
    }
    devices.sort();
    capacitors.sort();
    resistors.sort();
    Ok(Netlist {
        name,
        ports,
        devices,
        capacitors,
        resistors,
    })
}

/// w and l from key=value words; ng is taken only where fingers are allowed.
fn sizes(words: &[&str], fingers: bool) -> Option<(i64, i64)> {
    let mut w = None;
    let mut l = None;
    for word in words {
        let (key, value) = word.split_once('=')?;
        match key {
            "w" if w.is_none() => w = Some(parse_microns(value)?),
            "l" if l.is_none() => l = Some(parse_microns(value)?),
            "ng" if fingers && value.parse::<u32>().is_ok_and(|n| n > 0) => {}
            _ => return None,
        }
    }
    Some((w?, l?))
}

fn parse_microns(value: &str) -> Option<i64> {
    let number: f64 = value.strip_suffix('u')?.parse().ok()?;
    let nm = (number * 1000.0).round();
    ((number * 1000.0 - nm).abs() < 1e-6 && nm > 0.0).then_some(nm as i64)
}
