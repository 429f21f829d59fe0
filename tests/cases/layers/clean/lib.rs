pub mod base;
pub mod stage;
