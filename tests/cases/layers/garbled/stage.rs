pub const STAGE: u32 = 2;
