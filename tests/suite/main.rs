#[path = "../common/mod.rs"]
mod common;

mod aged;
mod aged_corners;
mod aged_reference;
mod ageing;
mod ageing_attributes;
mod ageing_report;
mod cell;
mod checks;
mod disable;
mod fixed_points;
mod garbled;
mod histogram;
mod kit_median;
mod liberty;
mod library_writer;
mod map;
mod mixed_path;
mod reports;
mod roundtrip;
mod run;
mod split;
mod subset;
mod sweep;
mod threestate;
