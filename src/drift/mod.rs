pub mod compare;
pub mod chain;
pub mod report;
pub mod run;
