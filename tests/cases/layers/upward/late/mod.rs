pub mod stage;
pub mod other;
