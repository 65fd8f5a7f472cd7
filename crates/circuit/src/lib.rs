pub mod netlist;
pub mod sizing;
pub mod writers;

pub use netlist::{Circuit, Device, MosKind};
