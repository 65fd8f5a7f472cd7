pub mod netlist;
pub mod writers;

pub use netlist::{Capacitor, Circuit, Device, Instance, MosKind, Resistor};
