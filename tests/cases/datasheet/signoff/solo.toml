include = ["signoff/solo.limits.toml"]
