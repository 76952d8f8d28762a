pub mod capacitance;
pub mod path;
pub mod pending;
mod scan;
pub mod threestate;
