use super::b;

pub fn c() -> u32 {
    b::b() + 1
}
