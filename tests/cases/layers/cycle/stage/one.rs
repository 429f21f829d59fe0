use crate::stage::two::Two;

pub struct One(pub Option<Box<Two>>);
