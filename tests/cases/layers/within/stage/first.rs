use super::second;

pub fn one() -> u32 {
    second::ONE
}
