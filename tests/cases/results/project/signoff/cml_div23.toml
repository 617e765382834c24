include = "signoff/cml_div23.limits.toml"
