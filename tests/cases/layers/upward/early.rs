use crate::late::stage::part;

pub fn value() -> u32 {
    crate::late::other::VALUE + part::VALUE
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn value_is_two() {
        assert_eq!(value(), super::super::late::stage::VALUE * 2);
    }
}
