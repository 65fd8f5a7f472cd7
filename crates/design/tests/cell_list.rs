use std::path::Path;

use design::array::SIGNED;
use design::{build, Sizes, NAMES};

fn project_file(name: &str) -> String {
    let path = Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("../..")
        .join(name);
    std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
}

/// Words of the one Makefile line `NAME := ...`.
fn make_list(makefile: &str, name: &str) -> Result<Vec<String>, String> {
    let prefix = format!("{name} :=");
    let lines: Vec<&str> = makefile
        .lines()
        .filter(|line| line.starts_with(&prefix))
        .collect();
    match lines[..] {
        [line] => Ok(line[prefix.len()..]
            .split_whitespace()
            .map(String::from)
            .collect()),
        _ => Err(format!("{} lines set {name}", lines.len())),
    }
}

/// Names in the one `cells = [...]` line of a signoff configuration.
fn signoff_cells(config: &str) -> Result<Vec<String>, String> {
    let lines: Vec<&str> = config
        .lines()
        .filter(|line| line.trim_start().starts_with("cells ="))
        .collect();
    let [line] = lines[..] else {
        return Err(format!("{} lines set cells", lines.len()));
    };
    let list = line
        .split_once('[')
        .and_then(|(_, rest)| rest.strip_suffix(']'))
        .ok_or(format!("'{line}' is not a one-line list"))?;
    list.split(',')
        .map(|word| {
            let word = word.trim();
            word.strip_prefix('"')
                .and_then(|w| w.strip_suffix('"'))
                .filter(|w| !w.is_empty() && !w.contains('"'))
                .map(String::from)
                .ok_or(format!("'{word}' is not a quoted name"))
        })
        .collect()
}

#[test]
fn makefile_and_signoff_list_the_generator_cells() {
    let mut names: Vec<String> = NAMES.map(String::from).to_vec();
    assert_eq!(
        make_list(&project_file("Makefile"), "CELLS").unwrap(),
        names
    );
    let arrays: Vec<String> = SIGNED.iter().map(|n| format!("array{n}")).collect();
    assert_eq!(
        make_list(&project_file("Makefile"), "ARRAYS").unwrap(),
        arrays
    );
    names.extend(arrays);

    // every cell and array is signed off in one configuration or both, and none is listed that the generator
    // lacks
    let mut signed: Vec<String> = vec![];
    for config in ["signoff/channel.toml", "signoff/array.toml"] {
        for cell in signoff_cells(&project_file(config)).unwrap() {
            assert!(names.contains(&cell), "{config} lists {cell}");
            if !signed.contains(&cell) {
                signed.push(cell);
            }
        }
    }
    signed.sort();
    let mut wanted = names.clone();
    wanted.sort();
    assert_eq!(signed, wanted);
}

#[test]
fn guard_ring_list_holds_every_cell_with_transistors() {
    let with_transistors: Vec<String> = NAMES
        .iter()
        .filter(|name| {
            !build(name, &Sizes::default())
                .unwrap()
                .circuit
                .devices
                .is_empty()
        })
        .map(|name| name.to_string())
        .collect();
    let listed = make_list(&project_file("Makefile"), "TRANSISTOR_CELLS").unwrap();
    assert_eq!(listed, with_transistors);
}

#[test]
fn list_readers_refuse_garbled_lines() {
    assert_eq!(make_list("CELLS := a b\n", "CELLS").unwrap(), ["a", "b"]);
    assert!(make_list("CELLS := a\nCELLS := b\n", "CELLS").is_err());
    assert!(make_list("OTHER := a\n", "CELLS").is_err());
    assert_eq!(
        signoff_cells("cells = [\"a\", \"b\"]\n").unwrap(),
        ["a", "b"]
    );
    assert!(signoff_cells("cells = [\"a\", b]\n").is_err());
    assert!(signoff_cells("cells = [\"a\",\n").is_err());
    assert!(signoff_cells("cells = [\"a\", \"\"]\n").is_err());
    assert!(signoff_cells("layout = \"x\"\n").is_err());
}
