use super::a;

pub fn b() -> u32 {
    a::a() + 1
}
