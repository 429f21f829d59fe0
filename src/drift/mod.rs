pub mod chain;
pub mod compare;
pub mod report;
pub mod run;
