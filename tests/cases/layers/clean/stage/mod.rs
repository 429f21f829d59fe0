// parts in order
pub mod first;
pub mod second;
