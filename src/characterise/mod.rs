pub mod refine;
pub mod direct;
pub mod flow;
pub mod misses;
pub mod report;
pub mod verilog;
