pub mod ageing;
pub mod cell;
pub mod characterise;
pub mod checks;
pub mod config;
pub mod lef;
pub mod liberty;
pub mod sim;
