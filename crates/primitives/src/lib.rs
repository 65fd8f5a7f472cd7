pub mod block;
pub mod cap_array;
pub mod devices;
pub mod ladder;
pub mod ring;
pub mod row;
pub mod tail_bank;

use circuit::Circuit;
use layout::{Layout, Rect};

/// A piece of metal and the net that it carries.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Terminal {
    pub net: String,
    pub rect: Rect,
}

/// A cell ready for its views: layout and circuit from one description.
#[derive(Clone, Debug)]
pub struct Cell {
    pub layout: Layout,
    pub circuit: Circuit,
}
