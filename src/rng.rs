// rng
