pub mod deck;
pub mod runner;
