use super::c;

pub fn a() -> u32 {
    c::c() + 1
}
