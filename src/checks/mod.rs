pub mod aged;
pub mod aged_reference;
pub mod capacitance;
pub mod fixed_points;
pub mod path;
pub mod pending;
pub mod roundtrip;
mod scan;
pub mod threestate;
