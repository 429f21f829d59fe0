use super::one::One;

pub struct Two(pub Option<Box<One>>);
