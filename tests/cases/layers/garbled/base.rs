pub const BASE: u32 = 1;
