pub mod assembly;
pub mod cell;
pub mod gds;
pub mod geom;
pub mod layers;
pub mod lef;
pub mod rules;

pub use assembly::{Assembly, Placement, Turn};
pub use cell::{Label, Layout};
pub use geom::{nm, snap_up, um, Rect};
pub use layers::Layer;
