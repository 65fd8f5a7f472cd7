pub mod area;
pub mod op;
pub mod views;

pub const KIT: &str = "ihp-sg13g2";
