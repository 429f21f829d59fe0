pub mod early;
pub mod late;
