pub mod grammar;
pub mod header;
pub mod writer;
pub mod reader;
