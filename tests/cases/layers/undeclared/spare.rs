pub const SPARE: u32 = 1;
