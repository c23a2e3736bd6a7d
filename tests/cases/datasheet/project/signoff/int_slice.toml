include = "signoff/int_slice.limits.toml"
