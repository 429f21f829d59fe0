use super::first::{self, two};
use crate::{base, stage::first as earlier};

pub fn text() -> &'static str {
    "crate::stage::second reads crate::later"
}

pub fn three() -> u32 {
    two() + first::two() + earlier::two() + crate::base::one() - base::one() - 2
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn sums() {
        assert_eq!(three(), self::super::super::first::two());
    }
}
