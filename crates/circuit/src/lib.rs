pub mod netlist;
pub mod writers;

pub use netlist::{Circuit, Device, MosKind};
