pub mod direct;
pub mod report;
pub mod reconcile;
pub mod prune;
pub mod medians;
pub mod first_index;
pub mod pending;
pub mod slew;
