use std::fs;
use std::path::{Path, PathBuf};

use design::Cell;

/// The files of one cell's views, relative to the build folder.
pub fn paths(out: &Path, name: &str) -> [PathBuf; 4] {
    [
        out.join("gds").join(format!("{name}.gds")),
        out.join("spice").join(format!("{name}.spice")),
        out.join("lvs").join(format!("{name}.spice")),
        out.join("lef").join(format!("{name}.lef")),
    ]
}

/// Writes every view of the cells, each through a temporary file, so that a failure leaves no partial file.
pub fn write_all(out: &Path, cells: &[Cell]) -> Result<Vec<PathBuf>, String> {
    let mut staged = vec![];
    for cell in cells {
        let [gds, spice, lvs, lef] = paths(out, &cell.layout.name);
        let library = layout::gds::library(&cell.layout.name, &[&cell.layout])?;
        let mut bytes = vec![];
        library
            .write(&mut bytes)
            .map_err(|e| format!("{}: cannot encode GDS: {e:?}", cell.layout.name))?;
        staged.push((gds, bytes));
        staged.push((
            spice,
            circuit::writers::ngspice(&cell.circuit)?.into_bytes(),
        ));
        staged.push((lvs, circuit::writers::lvs(&cell.circuit)?.into_bytes()));
        let abstract_view =
            layout::lef::abstract_of(&cell.layout, &cell.circuit.ports, &["vdd"], &["vss"])?;
        let text = abstract_view
            .to_string()
            .map_err(|e| format!("{}: cannot write LEF: {e:?}", cell.layout.name))?;
        staged.push((lef, text.into_bytes()));
    }
    let mut written = vec![];
    for (path, bytes) in &staged {
        let folder = path.parent().ok_or("no folder")?;
        fs::create_dir_all(folder).map_err(|e| format!("cannot make {}: {e}", folder.display()))?;
        let temporary = path.with_extension("partial");
        fs::write(&temporary, bytes)
            .map_err(|e| format!("cannot write {}: {e}", temporary.display()))?;
        fs::rename(&temporary, path)
            .map_err(|e| format!("cannot write {}: {e}", path.display()))?;
        written.push(path.clone());
    }
    Ok(written)
}
