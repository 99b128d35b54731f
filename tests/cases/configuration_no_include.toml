include = "signoff/nofile.toml"
