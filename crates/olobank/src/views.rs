use std::fs;
use std::path::{Path, PathBuf};

use design::array::Array;
use design::Cell;
use layout::Layout;

/// The files of one cell's views, relative to the build folder.
pub fn paths(out: &Path, name: &str) -> [PathBuf; 4] {
    [
        out.join("gds").join(format!("{name}.gds")),
        out.join("spice").join(format!("{name}.spice")),
        out.join("lvs").join(format!("{name}.spice")),
        out.join("lef").join(format!("{name}.lef")),
    ]
}

/// A cell or an array, ready for its views.
pub enum Design {
    Cell(Cell),
    Array(Array),
}

impl Design {
    pub fn name(&self) -> &str {
        match self {
            Design::Cell(c) => &c.circuit.name,
            Design::Array(a) => &a.circuit.name,
        }
    }
}

/// The four views of one design, as bytes: GDS, ngspice netlist, LVS netlist and LEF.
pub fn render(design: &Design) -> Result<[Vec<u8>; 4], String> {
    let name = design.name().to_string();
    let (gds, flat, circuit): (Vec<u8>, Layout, &circuit::Circuit) = match design {
        Design::Cell(cell) => (
            layout::gds::encode(&layout::gds::library(&name, &[&cell.layout])?)?,
            cell.layout.clone(),
            &cell.circuit,
        ),
        Design::Array(array) => (
            layout::gds::encode(&layout::gds::hierarchy(&array.assembly)?)?,
            array.assembly.flatten()?,
            &array.circuit,
        ),
    };
    let abstract_view = layout::lef::abstract_of(&flat, &circuit.ports, &["vdd"], &["vss"])?;
    let lef = layout::lef::write(&abstract_view)?;
    Ok([
        gds,
        circuit::writers::ngspice(circuit)?.into_bytes(),
        circuit::writers::lvs(circuit)?.into_bytes(),
        lef.into_bytes(),
    ])
}

/// Writes every view of the designs, each through a temporary file, once all of them are rendered, so that
/// a failure leaves no partial file and a refused design leaves nothing written.
pub fn write_all(out: &Path, designs: &[Design]) -> Result<Vec<PathBuf>, String> {
    let mut staged = vec![];
    for design in designs {
        let files = paths(out, design.name());
        for (path, bytes) in files.into_iter().zip(render(design)?) {
            staged.push((path, bytes));
        }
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
