pub mod block;
pub mod cells;
pub mod ring;
pub mod row;

use layout::Rect;

/// A piece of metal and the net that it carries.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Terminal {
    pub net: String,
    pub rect: Rect,
}
