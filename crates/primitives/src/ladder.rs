use crate::Cell;

/// One rppd body of width w and length l, in nm, with contact heads and its ends on Metal2.
pub fn ladder_segment(name: &str, w: i64, l: i64) -> Result<Cell, String> {
    let _ = (w, l);
    Err(format!("{name}: not drawn yet"))
}
