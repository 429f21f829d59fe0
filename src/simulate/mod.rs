pub mod bench;
pub mod deck;
pub mod identity;
pub mod kinds;
pub mod measure;
pub mod models;
pub mod render;
pub mod stop;

pub mod include;
pub mod job;
pub mod key;
pub mod pool;

pub mod cache;
