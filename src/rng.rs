// Random numbers

/// SplitMix64 (Steele, Lea and Flood), chosen because it is a few lines, has
/// a 64-bit state that any seed fills, and gives the same stream on every host.
#[derive(Debug, Clone)]
pub struct Rng {
    state: u64,
}

impl Rng {
    pub fn new(seed: u64) -> Rng {
        Rng { state: seed }
    }

    pub fn next_u64(&mut self) -> u64 {
        self.state = self.state.wrapping_add(0x9e37_79b9_7f4a_7c15);
        let mut z = self.state;
        z = (z ^ (z >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
        z ^ (z >> 31)
    }

    /// Uniform in [0, 1) with 53 random bits
    pub fn uniform(&mut self) -> f64 {
        (self.next_u64() >> 11) as f64 * (1.0 / (1u64 << 53) as f64)
    }

    /// Uniform integer in [0, n)
    pub fn below(&mut self, n: u64) -> u64 {
        assert!(n > 0, "Rng::below needs n > 0");

        // Reject the low zone so that every residue is equally likely.
        let threshold = n.wrapping_neg() % n;
        loop {
            let draw = self.next_u64();
            if draw >= threshold {
                return draw % n;
            }
        }
    }

    /// Fisher-Yates shuffle in place
    pub fn shuffle<T>(&mut self, items: &mut [T]) {
        for i in (1..items.len()).rev() {
            let j = self.below(i as u64 + 1) as usize;
            items.swap(i, j);
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fixed_seed_gives_fixed_sequence() {
        // SplitMix64 outputs for seed 1234567 as listed by Rosetta Code.
        let expected = [
            6457827717110365317u64,
            3203168211198807973,
            9817491932198370423,
            4593380528125082431,
            16408922859458223821,
        ];
        let mut rng = Rng::new(1234567);
        let drawn: Vec<u64> = (0..5).map(|_| rng.next_u64()).collect();
        println!("rng: seed 1234567 gives {drawn:?}");
        assert_eq!(drawn, expected);

        // check a fresh generator
        let mut again = Rng::new(1234567);
        assert_eq!(again.next_u64(), expected[0]);
    }

    #[test]
    fn uniform_and_below_stay_in_range() {
        let mut rng = Rng::new(7);
        for _ in 0..10_000 {
            let u = rng.uniform();
            assert!((0.0..1.0).contains(&u), "uniform gave {u}");
            assert!(rng.below(3) < 3);
        }
        assert_eq!(rng.below(1), 0);
        println!("rng: 10000 draws of uniform and below(3) in range");
    }

    #[test]
    fn below_reaches_every_value() {
        let mut rng = Rng::new(11);
        let mut counts = [0usize; 5];
        for _ in 0..5000 {
            counts[rng.below(5) as usize] += 1;
        }
        println!("rng: below(5) counts {counts:?}");
        assert!(counts.iter().all(|&count| count > 900 && count < 1100));
    }

    #[test]
    #[should_panic(expected = "n > 0")]
    fn below_zero_panics() {
        println!("below zero panics");
        Rng::new(1).below(0);
    }

    #[test]
    fn shuffle_is_a_fixed_permutation() {
        let mut first: Vec<usize> = (0..20).collect();
        let mut second = first.clone();
        Rng::new(42).shuffle(&mut first);
        Rng::new(42).shuffle(&mut second);
        println!("rng: seed 42 shuffles 0..20 to {first:?}");
        assert_eq!(first, second);
        assert_ne!(first, (0..20).collect::<Vec<_>>());

        // check it is a permutation
        let mut sorted = first.clone();
        sorted.sort();
        assert_eq!(sorted, (0..20).collect::<Vec<_>>());

        // check another seed differs
        let mut other: Vec<usize> = (0..20).collect();
        Rng::new(43).shuffle(&mut other);
        assert_ne!(first, other);
    }
}
