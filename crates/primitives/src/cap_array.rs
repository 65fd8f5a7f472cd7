use crate::Cell;

/// cap_cmim units of two or more groups in common centroid, with dummy strips round the array.
pub fn cap_array(name: &str, unit: i64, groups: &[(&str, usize)]) -> Result<Cell, String> {
    let _ = (unit, groups);
    Err(format!("{name}: not drawn yet"))
}
