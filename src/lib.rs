pub mod common;
pub mod header;
pub mod liberty;
pub mod measure;
pub mod netlist;
pub mod spec;
pub mod table;
