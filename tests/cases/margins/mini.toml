include = ["limits.toml", "bench.toml"]
