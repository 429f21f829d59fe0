pub mod direct;
pub mod first_index;
pub mod medians;
pub mod pending;
pub mod prune;
pub mod reconcile;
pub mod report;
pub mod slew;
