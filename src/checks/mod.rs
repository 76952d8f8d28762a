pub mod aged;
pub mod aged_reference;
pub mod capacitance;
pub mod fixed_points;
pub mod path;
pub mod pending;
mod scan;
pub mod threestate;
