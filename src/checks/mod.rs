pub mod first_index;
pub mod histogram;
pub mod medians;
pub mod pending;
pub mod prune;
pub mod reconcile;
pub mod slew;
