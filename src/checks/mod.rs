pub mod reconcile;
pub mod medians;
pub mod pending;
pub mod prune;
pub mod first_index;
pub mod slew;
pub mod histogram;
